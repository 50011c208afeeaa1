# String share and junction leakage

The first string unit (pfet_01v8_lvt, W 0.42 um, L 0.5 um) drew only 0.034 of the core current at ff, 70 C, well under the 0.07 to 0.1 that the plan asks for. At ss, 70 C it carried about 1.1 pA, less than the 1.4 pA that the 128 string n-wells leak at that temperature, and the first tt trim ran into the end code (CTRL 31) with tc_mv at 27.7 mV.

Cause: a string unit works at VGS near zero, so its current follows the pMOS threshold corner with exp(-dVth / (n VT)). The kit shifts a small lvt device by about 0.126 V at ss and ff (its delvto grows at small W and L), so the string current changes about 160 times between ss and ff at 70 C, while the native core current changes only about 11 times. The share limit at ff, 70 C therefore fixes a small string current at ss.

Fix: the unit is now W 1 um, L 0.5 um, which a single-unit sweep puts at a share of 0.078 at ff, 70 C and gives 6.8 times the string current at ss, 70 C. The larger device also shifts less with the corner. The n-well grows to about 3 um2 with a 7 um perimeter, which the top level's junction diodes carry. A tt trim with this string gave tc_mv 4.3 mV with the first-cut mux, and 1.2 mV with the pMOS mux.

The share spread between corners stays the limit of this architecture on this kit: at ss, 70 C the string's current is a few pA, and the string n-wells alone leak about a quarter of it. The leakage bench prints each polarity.
