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
* Three fingers keep the drain junctions on d1 and x small.
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=150 l=4 nf=3 ad=29 as=29 pd=201.16 ps=201.16   $ 600 um2 each for offset
XM2 x inp tail tail sky130_fd_pr__pfet_01v8 w=150 l=4 nf=3 ad=29 as=29 pd=201.16 ps=201.16

* LOAD
* Two devices in series act as one 40 um long load, beyond the kit's 20 um bin limit. The long
* channel keeps gm3 far below gm1, so the load adds little offset.
XM3A d1 d1 d1_stack vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3B d1_stack d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4A x d1 x_stack vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4B x_stack d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT STAGE
XM6 out x vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ puts x at d1 to within 20 mV
XM7 out ibias vdd_trim vdd_trim sky130_fd_pr__pfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16   $ 16 x XMB, for the output pole at 20 pF

* COMPENSATION
XRZ x cz vss sky130_fd_pr__res_high_po w=1 l=180   $ about 60 kOhm nulling resistor, zero near the output pole
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ about 4 pF
.ends

.subckt readout_buffer vref vbuf trim_en ibias vdd_trim vss
XAMP vref vbuf vbuf trim_en ibias vdd_trim vss readout_amp
.ends
