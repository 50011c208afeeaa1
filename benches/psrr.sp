terpico supply rejection at vref

* CODES
.param ctrl_code=13 sel_code=23 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd} AC 1

* DUT
.include benches/fixture.spice

.control
set num_threads=1
save vref vdd xdut.n0 xdut.n40 vsupply#branch

* OPERATING POINT
* An operating point that ngspice only reached by its transient fallback leaves vref far
* from the selected tap (n40 for SEL = 23), so a selection error over 1 mV withholds the
* figures.
destroy all
op
let select_error_uv = abs(v(vref) - v(xdut.n40)) * 1e6
echo "select_error_uv = $&select_error_uv"
set select_error = "$&select_error_uv"
let vref_mv = v(vref) * 1000
let core_mv = v(xdut.n0) * 1000
let idd_pa = -i(vsupply) * 1e12
echo "vref_mv = $&vref_mv"
echo "core_mv = $&core_mv"
echo "idd_pa = $&idd_pa"

* AC
* 1, 10 and 100 Hz are points 0, 10 and 20 of a 10 per decade sweep.
destroy all
ac dec 10 1 100
let points = length(frequency)
let select_error_uv = $select_error
if points = 21 & select_error_uv < 1000
  let rejection = -db(v(vref) / v(vdd))
  let f_low = real(frequency[0])
  let f_mid = real(frequency[10])
  let f_high = real(frequency[20])
  let psrr_1hz_db = rejection[0]
  let psrr_db = rejection[10]
  let psrr_100hz_db = rejection[20]
  echo "frequencies $&f_low $&f_mid $&f_high Hz"
  echo "psrr_1hz_db = $&psrr_1hz_db"
  echo "psrr_db = $&psrr_db"
  echo "psrr_100hz_db = $&psrr_100hz_db"
else
  echo "ac sweep failed: $&points of 21 points, selection error $&select_error_uv uV"
end
.endc

.end
