* Terpico trim settling: trim_en rises, SEL steps from 32 to 16, then RANGE moves both ways, buffer on
.include circuits/terpico.spice

* SUPPLIES
Vsupply vdd 0 {vdd}
Vtrim vdd_trim 0 {vtrim}

* CTRL 22
Ectrl0 ctrl0_drive 0 vdd 0 0
Ectrl1 ctrl1_drive 0 vdd 0 1
Ectrl2 ctrl2_drive 0 vdd 0 1
Ectrl3 ctrl3_drive 0 vdd 0 0
Ectrl4 ctrl4_drive 0 vdd 0 1
Rctrl0 ctrl0_drive ctrl0 10k
Rctrl1 ctrl1_drive ctrl1 10k
Rctrl2 ctrl2_drive ctrl2 10k
Rctrl3 ctrl3_drive ctrl3 10k
Rctrl4 ctrl4_drive ctrl4 10k

* SEL 32 TO 16 AT 20 S, RANGE 1 AT range1_sel FROM 40 S, BACK AT 60 S
* One source carries the SEL code and the bits are decoded from it. At the range change the
* tester moves SEL to range 1's code at once; range 1 runs inside its trim window, SEL 24 to 63.
* The 1 us edges pass the tree through other codes for under a microsecond, which moves no node
* of the tree.
.param range1_sel=40
Vsel_code sel_code 0 pwl(0 32 20 32 20.000001 16 40 16 40.000001 {range1_sel} 60 {range1_sel} 60.000001 16)
Bsel0 sel0_drive 0 v = v(vdd) * (floor((v(sel_code) + 0.5) / 1) - 2 * floor((v(sel_code) + 0.5) / 2))
Bsel1 sel1_drive 0 v = v(vdd) * (floor((v(sel_code) + 0.5) / 2) - 2 * floor((v(sel_code) + 0.5) / 4))
Bsel2 sel2_drive 0 v = v(vdd) * (floor((v(sel_code) + 0.5) / 4) - 2 * floor((v(sel_code) + 0.5) / 8))
Bsel3 sel3_drive 0 v = v(vdd) * (floor((v(sel_code) + 0.5) / 8) - 2 * floor((v(sel_code) + 0.5) / 16))
Bsel4 sel4_drive 0 v = v(vdd) * (floor((v(sel_code) + 0.5) / 16) - 2 * floor((v(sel_code) + 0.5) / 32))
Bsel5 sel5_drive 0 v = v(vdd) * (floor((v(sel_code) + 0.5) / 32) - 2 * floor((v(sel_code) + 0.5) / 64))
Brange range_drive 0 v = v(vdd) * v(range_step)
Vrange_step range_step 0 pwl(0 0 40 0 40.000001 1 60 1 60.000001 0)
Rsel0 sel0_drive sel0 10k
Rsel1 sel1_drive sel1 10k
Rsel2 sel2_drive sel2 10k
Rsel3 sel3_drive sel3 10k
Rsel4 sel4_drive sel4 10k
Rsel5 sel5_drive sel5 10k
Rrange range_drive range 10k

* TESTER
* vdd_trim and the 1 uA bias are up from the start, trim_en rises at 1 ms.
Vtrim_en trim_en_drive 0 pwl(0 0 1m 0 1.001m {vtrim})
Rtrim_en trim_en_drive trim_en 10k
Ibias ibias 0 1u
Rbias ibias 0 100meg

* DUT
Xdut vdd 0 vref vbuf ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 sel0 sel1 sel2 sel3 sel4 sel5 range trim_en ibias vdd_trim terpico
Cvref vref 0 1p
Cvbuf vbuf 0 20p
Rvbuf vbuf 0 1g

.control
set num_threads=1
save v(vbuf)
tran 1m 80 0 0.1
let points = length(v(vbuf))
print points
meas tran enabled find v(vbuf) at=19.9
meas tran stepped find v(vbuf) at=39.9
meas tran raised find v(vbuf) at=59.9
meas tran lowered find v(vbuf) at=79.9
let enable_error = abs(v(vbuf) - enabled)
let step_error = abs(v(vbuf) - stepped)
let raise_error = abs(v(vbuf) - raised)
let lower_error = abs(v(vbuf) - lowered)
meas tran enable_settle when enable_error=1e-4 cross=last from=1m to=19.9
meas tran step_settle when step_error=1e-4 cross=last from=20 to=39.9
meas tran raise_settle when raise_error=1e-4 cross=last from=40 to=59.9
meas tran lower_settle when lower_error=1e-4 cross=last from=60 to=79.9
let enable_s = enable_settle - 1m
let step_s = step_settle - 20
let range_up_s = raise_settle - 40
let range_down_s = lower_settle - 60
let step_mv = (stepped - enabled) * 1000
let range_mv = (raised - stepped) * 1000
let return_mv = (lowered - stepped) * 1000
print enable_s step_s step_mv range_up_s range_down_s range_mv return_mv
.endc
.end
