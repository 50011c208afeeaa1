terpico output noise, 0.1 Hz to 1 kHz

* CODES
.param ctrl_code=13 sel_code=23 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd} AC 1

* DUT
.include benches/fixture.spice

.control
set num_threads=1

* OPERATING POINT
* An operating point that ngspice only reached by its transient fallback leaves vref far
* from the selected tap (n40 for SEL = 23), so a selection error over 1 mV withholds the
* figures. The noise analysis repeats this op. A save list would leave the noise plots empty,
* so the deck keeps the default.
destroy all
op
let select_error_uv = abs(v(vref) - v(xdut.n40)) * 1e6
echo "select_error_uv = $&select_error_uv"
set select_error = "$&select_error_uv"

* NOISE
* KLU gives wrong noise in this ngspice, so the deck keeps the default sparse solver. 41
* points from 0.1 Hz to 1 kHz, 1 Hz is point 10. The integral is only trusted when the
* spectrum spans exactly the band.
noise v(vref) Vsupply dec 10 0.1 1k
setplot noise1
let points = length(onoise_spectrum)
let f_low = real(frequency[0])
let f_high = real(frequency[points - 1])
let spot_1hz_nv = onoise_spectrum[10] * 1e9
let f_spot = real(frequency[10])
let noise_uv = noise2.onoise_total * 1e6
let select_error_uv = $select_error
if points = 41 & select_error_uv < 1000
  if abs(f_low - 0.1) < 1e-6
    if abs(f_high - 1000) < 1e-3
      echo "band $&f_low to $&f_high Hz, spot at $&f_spot Hz"
      echo "noise_1hz_nv_rthz = $&spot_1hz_nv"
      echo "noise_uv = $&noise_uv"
    else
      echo "noise band ends at $&f_high Hz"
    end
  else
    echo "noise band starts at $&f_low Hz"
  end
else
  echo "noise analysis failed: $&points of 41 points, selection error $&select_error_uv uV"
end
.endc

.end
