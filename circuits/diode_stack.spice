.subckt diode_stack core mid vss
* UPPER DIODE
XP1 mid mid core core sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long L: at 0.35 um the diode drops only 20 mV at 200 pA
* LOWER DIODE
XP2 vss vss mid mid sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
