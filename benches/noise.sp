terpico output noise, 0.1 Hz to 1 kHz

* CODES
.param ctrl_code=13 sel_code=23 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd} AC 1

* DUT
.include benches/fixture.spice

.control
set num_threads=1

* NOISE
* KLU gives wrong noise in this ngspice, so the deck keeps the default sparse solver. 41
* points from 0.1 Hz to 1 kHz, 1 Hz is point 10. The integral is only trusted when the
* spectrum spans exactly the band.
destroy all
noise v(vref) Vsupply dec 10 0.1 1k
setplot noise1
let points = length(onoise_spectrum)
let f_low = real(frequency[0])
let f_high = real(frequency[points - 1])
let spot_1hz_nv = onoise_spectrum[10] * 1e9
let f_spot = real(frequency[10])
let noise_uv = noise2.onoise_total * 1e6
if points = 41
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
  echo "noise analysis failed: $&points of 41 points"
end
.endc

.end
