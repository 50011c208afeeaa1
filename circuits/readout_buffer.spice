.subckt readout_amp inp inn out trim_en ibias vdd_trim vss
* BIAS
XMB ibias ibias vdd_trim vdd_trim sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ibias vdd_trim vdd_trim sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLE
* A low trim_en ties the mirror gate to vdd_trim, so the tester's 1 uA flows through this switch
* and both stages lose their current.
XMEN ibias trim_en vdd_trim vdd_trim sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Wells on the tail keep the pair free of body effect, which the 0.48 V input needs at ss, 0 C.
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ 200 um2 each for offset
XM2 x inp tail tail sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* LOAD
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low W/L keeps gm3 below gm1
XM4 x d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
XM6 out x vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ current density of XM4, so x sits at d1
XM7 out ibias vdd_trim vdd_trim sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 8 x XMB

* COMPENSATION
XRZ x cz vss sky130_fd_pr__res_high_po w=1 l=60   $ about 20 kOhm nulling resistor
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ about 4 pF
.ends

.subckt readout_buffer vref vbuf trim_en ibias vdd_trim vss
XAMP vref vbuf vbuf trim_en ibias vdd_trim vss readout_amp
.ends
