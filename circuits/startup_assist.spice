.subckt startup_assist tap vref vdd vss
* TIMER
* The charger is a string unit's flavour at VSG = 0, so the pulse stretches where the string
* is slow (ss, cold) and shrinks where it is fast.
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMcharge0 timer vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ two minimum devices: a single W 0.84 falls in a bin with 7 times the current
XMcharge1 timer vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DETECTOR
* hold is high while the timer is low. The latch turns on as hold falls, snaps the timer to
* vdd and keeps it there, so the edge is clean and no crowbar current is left.
XMdetn hold timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for sub-pA at 1.8 V, 70 C
XMdetp hold timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ the bin with the least GIDL at 1.8 V over ss, tt and ff (0.4 to 0.6 pA)
XMlatch timer hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FOLLOWER
* Both devices sit at VSG = 0 with their bodies on their sources, so copy equals the tap apart
* from their mismatch and the difference of their drain voltages. The cascode holds the source
* device's drain 0.15 to 0.24 V below vdd, so that difference no longer grows with vdd, and
* L = 2 shrinks the DIBL that is left. W/L = 40 slews 3 pF within the pulse at ss, 0 C.
XMsource source vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMcascode copy bias source source sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMfollow drain sense copy copy sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMenable drain hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L: its off current at 1.8 V, 70 C is part of the idle current

* CASCODE BIAS
* A quarter of the follower current through a diode 760 times weaker than the cascode sets
* vdd minus bias to n VT ln 190. The branch shares the enable device, so it is cut at release.
XMreplica bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbias drain bias bias bias sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SENSE
* After release the follower's gate is parked on copy, which the source device then takes to
* vdd. Its channel then vanishes, which would otherwise couple the supply onto the tap through
* 160 um2 of gate. The park sits in the follower's well, not on vdd: a park on vdd puts its
* GIDL (0.22 pA at 1.8 V, ss, 0 C) into sense and so into the tap, which at ss, 0 C sits behind
* about a TOhm and rose 0.1 to 0.16 V during the pulse.
XSsense sense hold tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpark sense hold copy copy sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCHES
* Sout is on during the pulse and cut by VGS = -vref after it. Near the core it barely
* conducts at 0.6 V, but there the tap itself charges vref quickly after release. Smain is one
* more mux level, off during the pulse. Its n-well sits on vref, so it has no body effect and no
* junction on vdd. The well's diode to the substrate is placed in the top level.
XSout vref hold copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ regular, minimum junction: a short lvt device leaks pA at ff, 70 C
XSmain vref hold tap vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
