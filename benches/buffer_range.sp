readout_buffer follower from 0.1 V to 0.48 V

* FORCE
VIN vref 0 DC 0.25
VTRIM vdd_trim 0 DC {vtrim}
REN vdd_trim trim_en 10e3
IBIAS ibias 0 DC 1e-6
RBIAS ibias 0 100e6

* DUT
XBUF vref vbuf trim_en ibias vdd_trim 0 readout_buffer
CLOAD vbuf 0 20e-12

.control
set num_threads=1
save vref vbuf vdd_trim xbuf.xamp.tail xbuf.xamp.x xbuf.xamp.d1

* SWEEP
dc vin 0.1 0.48 0.005
let follow_error = 1000*abs(v(vbuf)-v(vref))
let follow_error_mv = vecmax(follow_error)
let follow_low_mv = 1000*(v(vbuf)[0]-v(vref)[0])
let last = length(v(vref))-1
let follow_high_mv = 1000*(v(vbuf)[last]-v(vref)[last])
let tail_headroom_mv = 1000*vecmin(v(vdd_trim)-v(xbuf.xamp.tail))
echo "follow_error_mv = $&follow_error_mv"
echo "follow_low_mv = $&follow_low_mv"
echo "follow_high_mv = $&follow_high_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
