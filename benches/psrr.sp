terpico supply rejection at vref

* CODES
* The deck sweeps the ends and the middle of both ranges itself.
.param ctrl_code=0 sel_code=0 range_code=0 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd} AC 1

* DUT
.include benches/fixture.spice

.control
set num_threads=1
save all

* CODES OF A TRIMMED PART
* CTRL 0, 16 and 31 against SEL 0, 32 and 63, and the worst rejection is the figure. An
* operating point that ngspice only reached by its transient fallback leaves vref far from the
* selected tap, so a selection error over 1 mV withholds every figure.
set worst = 1e9
set worst_ctrl = -1
set worst_sel = -1
set failed = 0
foreach ctrl 0 16 31
  foreach sel 0 32 63
    alter vctrl_code dc = $ctrl
    alter vsel_code dc = $sel
    let index = 63 - $sel
    set tap = "xdut.n$&index"
    destroy all
    op
    let select_error_uv = abs(v(vref) - v($tap)) * 1e6
    set select_error = "$&select_error_uv"
    destroy all
    ac dec 10 1 100
    let points = length(frequency)
    let select_error_uv = $select_error
    if points = 21 & select_error_uv < 1000
      let rejection = -db(v(vref) / v(vdd))
      wrdata psrr_ctrl{$ctrl}_sel{$sel}.txt rejection
      let at_10hz = rejection[10]
      let at_1hz = rejection[0]
      echo "psrr_ctrl{$ctrl}_sel{$sel}_db = $&at_10hz"
      if at_10hz < $worst
        set worst = "$&at_10hz"
        set worst_1hz = "$&at_1hz"
        set worst_ctrl = $ctrl
        set worst_sel = $sel
      end
    else
      set failed = 1
      echo "ac sweep failed at CTRL $ctrl, SEL $sel: $&points of 21 points, selection error $&select_error_uv uV"
    end
  end
end

* FIGURES
* 10 Hz is point 10 of the 10 per decade sweep from 1 Hz.
if $failed = 0
  let frequency_check = real(frequency[10])
  echo "frequency at point 10: $&frequency_check Hz"
  echo "psrr_db = $worst"
  echo "psrr_1hz_db = $worst_1hz"
  echo "psrr_ctrl = $worst_ctrl"
  echo "psrr_sel = $worst_sel"
end
.endc

.end
