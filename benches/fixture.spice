* TERPICO ON ITS PINS
* Needs the parameters ctrl_code, sel_code and trim (1 = tester on: vdd_trim up, trim_en high,
* 1 uA drawn out of ibias). Static pins follow vdd through 10 kohm, as logic on the core supply
* would, so supply sweeps and PSRR move them too. Benches set a bit by altering its gain (0 or 1).
.include circuits/terpico.spice

Xdut vdd 0 vref vbuf ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 sel0 sel1 sel2 sel3 sel4 sel5 trim_en ibias vdd_trim terpico

* CTRL AND SEL
Ectrl0 ctrl0_drive 0 vdd 0 {(floor(ctrl_code) - 2*floor(ctrl_code/2))}
Ectrl1 ctrl1_drive 0 vdd 0 {(floor(ctrl_code/2) - 2*floor(ctrl_code/4))}
Ectrl2 ctrl2_drive 0 vdd 0 {(floor(ctrl_code/4) - 2*floor(ctrl_code/8))}
Ectrl3 ctrl3_drive 0 vdd 0 {(floor(ctrl_code/8) - 2*floor(ctrl_code/16))}
Ectrl4 ctrl4_drive 0 vdd 0 {(floor(ctrl_code/16) - 2*floor(ctrl_code/32))}
Rctrl0 ctrl0_drive ctrl0 10k
Rctrl1 ctrl1_drive ctrl1 10k
Rctrl2 ctrl2_drive ctrl2 10k
Rctrl3 ctrl3_drive ctrl3 10k
Rctrl4 ctrl4_drive ctrl4 10k
Esel0 sel0_drive 0 vdd 0 {(floor(sel_code) - 2*floor(sel_code/2))}
Esel1 sel1_drive 0 vdd 0 {(floor(sel_code/2) - 2*floor(sel_code/4))}
Esel2 sel2_drive 0 vdd 0 {(floor(sel_code/4) - 2*floor(sel_code/8))}
Esel3 sel3_drive 0 vdd 0 {(floor(sel_code/8) - 2*floor(sel_code/16))}
Esel4 sel4_drive 0 vdd 0 {(floor(sel_code/16) - 2*floor(sel_code/32))}
Esel5 sel5_drive 0 vdd 0 {(floor(sel_code/32) - 2*floor(sel_code/64))}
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
