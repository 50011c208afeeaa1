* TERPICO ON ITS PINS
* Needs the parameters ctrl_code, sel_code, range_code and trim (1 = tester on: vdd_trim up, trim_en high,
* 1 uA drawn out of ibias). Static pins follow vdd through 10 kohm, as logic on the core supply
* would, so supply sweeps and PSRR move them too. Each code is the voltage of one source, which
* benches alter or sweep, and the bits are decoded from it.
.include circuits/terpico.spice

Xdut vdd 0 vref vbuf ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 sel0 sel1 sel2 sel3 sel4 sel5 range trim_en ibias vdd_trim terpico

* CTRL, SEL AND RANGE
Vctrl_code ctrl_code_level 0 {ctrl_code}
Vsel_code sel_code_level 0 {sel_code}
Vrange_code range_code_level 0 {range_code}
Bctrl0 ctrl0_drive 0 v = v(vdd) * (floor((v(ctrl_code_level) + 0.5) / 1) - 2 * floor((v(ctrl_code_level) + 0.5) / 2))
Bctrl1 ctrl1_drive 0 v = v(vdd) * (floor((v(ctrl_code_level) + 0.5) / 2) - 2 * floor((v(ctrl_code_level) + 0.5) / 4))
Bctrl2 ctrl2_drive 0 v = v(vdd) * (floor((v(ctrl_code_level) + 0.5) / 4) - 2 * floor((v(ctrl_code_level) + 0.5) / 8))
Bctrl3 ctrl3_drive 0 v = v(vdd) * (floor((v(ctrl_code_level) + 0.5) / 8) - 2 * floor((v(ctrl_code_level) + 0.5) / 16))
Bctrl4 ctrl4_drive 0 v = v(vdd) * (floor((v(ctrl_code_level) + 0.5) / 16) - 2 * floor((v(ctrl_code_level) + 0.5) / 32))
Bsel0 sel0_drive 0 v = v(vdd) * (floor((v(sel_code_level) + 0.5) / 1) - 2 * floor((v(sel_code_level) + 0.5) / 2))
Bsel1 sel1_drive 0 v = v(vdd) * (floor((v(sel_code_level) + 0.5) / 2) - 2 * floor((v(sel_code_level) + 0.5) / 4))
Bsel2 sel2_drive 0 v = v(vdd) * (floor((v(sel_code_level) + 0.5) / 4) - 2 * floor((v(sel_code_level) + 0.5) / 8))
Bsel3 sel3_drive 0 v = v(vdd) * (floor((v(sel_code_level) + 0.5) / 8) - 2 * floor((v(sel_code_level) + 0.5) / 16))
Bsel4 sel4_drive 0 v = v(vdd) * (floor((v(sel_code_level) + 0.5) / 16) - 2 * floor((v(sel_code_level) + 0.5) / 32))
Bsel5 sel5_drive 0 v = v(vdd) * (floor((v(sel_code_level) + 0.5) / 32) - 2 * floor((v(sel_code_level) + 0.5) / 64))
Rctrl0 ctrl0_drive ctrl0 10k
Rctrl1 ctrl1_drive ctrl1 10k
Rctrl2 ctrl2_drive ctrl2 10k
Rctrl3 ctrl3_drive ctrl3 10k
Rctrl4 ctrl4_drive ctrl4 10k
Rsel0 sel0_drive sel0 10k
Rsel1 sel1_drive sel1 10k
Rsel2 sel2_drive sel2 10k
Rsel3 sel3_drive sel3 10k
Rsel4 sel4_drive sel4 10k
Rsel5 sel5_drive sel5 10k
Brange range_drive 0 v = v(vdd) * (floor(v(range_code_level) + 0.5) - 2 * floor((v(range_code_level) + 0.5) / 2))
Rrange range_drive range 10k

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
