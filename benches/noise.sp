terpico output noise, 0.1 Hz to 1 kHz

* CODES
* The deck sweeps the ends and the middle of both ranges itself.
.param ctrl_code=0 sel_code=0 range_code=0 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd} AC 1

* DUT
.include benches/fixture.spice

.control
set num_threads=1

* CODES OF A TRIMMED PART
* CTRL 0, 16 and 31 against SEL 0, 32 and 63, and the noisiest pair is the figure. An operating
* point that ngspice only reached by its transient fallback leaves vref far from the selected
* tap, so a selection error over 1 mV withholds every figure. KLU gives wrong noise in this
* ngspice, so the deck keeps the default sparse solver, and a save list would leave the noise
* plots empty. 41 points from 0.1 Hz to 1 kHz, 1 Hz is point 10, and the integral is only
* trusted when the spectrum spans exactly the band.
set worst = -1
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
    noise v(vref) Vsupply dec 10 0.1 1k
    setplot noise1
    let points = length(onoise_spectrum)
    let f_low = real(frequency[0])
    let f_high = real(frequency[points - 1])
    wrdata noise_ctrl{$ctrl}_sel{$sel}.txt onoise_spectrum
    let spot_1hz_nv = onoise_spectrum[10] * 1e9
    let total_uv = noise2.onoise_total * 1e6
    let select_error_uv = $select_error
    if points = 41 & select_error_uv < 1000 & abs(f_low - 0.1) < 1e-6 & abs(f_high - 1000) < 1e-3
      echo "noise_ctrl{$ctrl}_sel{$sel}_uv = $&total_uv"
      if total_uv > $worst
        set worst = "$&total_uv"
        set worst_spot = "$&spot_1hz_nv"
        set worst_ctrl = $ctrl
        set worst_sel = $sel
      end
    else
      set failed = 1
      echo "noise analysis failed at CTRL $ctrl, SEL $sel: $&points points from $&f_low to $&f_high Hz, selection error $&select_error_uv uV"
    end
  end
end

* FIGURES
if $failed = 0
  echo "noise_uv = $worst"
  echo "noise_1hz_nv_rthz = $worst_spot"
  echo "noise_ctrl = $worst_ctrl"
  echo "noise_sel = $worst_sel"
end
.endc

.end
