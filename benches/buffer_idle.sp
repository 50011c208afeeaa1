readout_buffer unpowered, current out of vref

* FORCE
* The application state: the trim supply, trim_en and ibias are all off.
VHOLD hold 0 DC 0.25
VAMMETER hold vref DC 0
VTRIM vdd_trim 0 DC 0
VEN trim_en 0 DC 0
IBIAS ibias 0 DC 0

* DUT
XBUF vref vbuf trim_en ibias vdd_trim 0 readout_buffer
CLOAD vbuf 0 20e-12

.control
set num_threads=1
save vref vbuf vammeter#branch xbuf.xamp.tail xbuf.xamp.x xbuf.xamp.d1 ibias

* 250 MV
op
print v(vbuf) v(xbuf.xamp.tail) v(xbuf.xamp.x) v(xbuf.xamp.d1) v(ibias)
let vref_leak_250mv_fa = 1e15*i(vammeter)
echo "vref_leak_250mv_fa = $&vref_leak_250mv_fa"

* 125 MV
alter vhold dc=0.125
op
print v(vbuf) v(xbuf.xamp.tail) v(xbuf.xamp.x) v(xbuf.xamp.d1) v(ibias)
let vref_leak_125mv_fa = 1e15*i(vammeter)
echo "vref_leak_125mv_fa = $&vref_leak_125mv_fa"

* WORST MAGNITUDE
let vref_leak_fa = max(abs(op1.vref_leak_250mv_fa), abs(vref_leak_125mv_fa))
echo "vref_leak_fa = $&vref_leak_fa"
.endc
.end
