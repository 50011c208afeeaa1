* TERPICO ON ITS PINS
* Needs the parameters ctrl_code, sel_code and trim (1 = tester on: vdd_trim up, trim_en high,
* 1 uA drawn out of ibias). Static pins are driven through 10 kohm; benches alter the sources.
.include circuits/terpico.spice

Xdut vdd 0 vref vbuf ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 sel0 sel1 sel2 sel3 sel4 sel5 trim_en ibias vdd_trim terpico

* CTRL AND SEL
Vctrl0 ctrl0_drive 0 {vdd*(floor(ctrl_code) - 2*floor(ctrl_code/2))}
Vctrl1 ctrl1_drive 0 {vdd*(floor(ctrl_code/2) - 2*floor(ctrl_code/4))}
Vctrl2 ctrl2_drive 0 {vdd*(floor(ctrl_code/4) - 2*floor(ctrl_code/8))}
Vctrl3 ctrl3_drive 0 {vdd*(floor(ctrl_code/8) - 2*floor(ctrl_code/16))}
Vctrl4 ctrl4_drive 0 {vdd*(floor(ctrl_code/16) - 2*floor(ctrl_code/32))}
Rctrl0 ctrl0_drive ctrl0 10k
Rctrl1 ctrl1_drive ctrl1 10k
Rctrl2 ctrl2_drive ctrl2 10k
Rctrl3 ctrl3_drive ctrl3 10k
Rctrl4 ctrl4_drive ctrl4 10k
Vsel0 sel0_drive 0 {vdd*(floor(sel_code) - 2*floor(sel_code/2))}
Vsel1 sel1_drive 0 {vdd*(floor(sel_code/2) - 2*floor(sel_code/4))}
Vsel2 sel2_drive 0 {vdd*(floor(sel_code/4) - 2*floor(sel_code/8))}
Vsel3 sel3_drive 0 {vdd*(floor(sel_code/8) - 2*floor(sel_code/16))}
Vsel4 sel4_drive 0 {vdd*(floor(sel_code/16) - 2*floor(sel_code/32))}
Vsel5 sel5_drive 0 {vdd*(floor(sel_code/32) - 2*floor(sel_code/64))}
Rsel0 sel0_drive sel0 10k
Rsel1 sel1_drive sel1 10k
Rsel2 sel2_drive sel2 10k
Rsel3 sel3_drive sel3 10k
Rsel4 sel4_drive sel4 10k
Rsel5 sel5_drive sel5 10k

* TESTER
Vtrim vdd_trim 0 {trim*vtrim}
Vtrim_en trim_en_drive 0 {trim*vtrim}
Rtrim_en trim_en_drive trim_en 10k
Ibias ibias 0 {trim*1u}
Rbias ibias 0 100meg

* LOADS
Cvref vref 0 1p
Cvbuf vbuf 0 20p
Rvbuf vbuf 0 1g
