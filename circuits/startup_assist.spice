.subckt startup_assist tap vref vdd vss
* TIMER
* The charger is a string unit's flavour at VSG = 0, so the pulse stretches where the string
* is slow (ss, cold) and shrinks where it is fast.
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMcharge timer vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 4 s at ss, 0 C, 0.6 V

* DETECTOR
* hold is high while the timer is low. The latch turns on as hold falls, snaps the timer to
* vdd and keeps it there, so the edge is clean and no crowbar current is left.
XMdetn hold timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for sub-pA at 1.8 V, 70 C
XMdetp hold timer vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlatch timer hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FOLLOWER
* Both devices sit at VSG = 0 with their bodies on their sources, so copy equals the tap apart
* from their mismatch. L = 1 keeps the DIBL offset between their drain voltages near 2 mV, and
* W = 40 slews 3 pF within the pulse at ss, 0 C.
XMsource copy vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMfollow drain sense copy copy sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMenable drain hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
* After release the follower's gate is parked at vdd. Its channel then vanishes, which would
* otherwise couple the supply onto the tap through 40 um2 of gate.
XSsense sense hold tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpark sense hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCHES
* Sout is on during the pulse and cut by VGS = -vref after it. Near the core it barely
* conducts at 0.6 V, but there the tap itself charges vref quickly after release. Smain is one
* more mux level, off during the pulse.
XSout vref hold copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ regular, minimum junction: a short lvt device leaks pA at ff, 70 C
XSmain vref hold tap vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
