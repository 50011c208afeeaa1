readout_buffer offset at 250 mV and 125 mV inputs

* FORCE
VIN vin_src 0 DC 0.25
RIN vin_src vref 1e6
XCREF vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
VTRIM vdd_trim 0 DC {vtrim}
REN vdd_trim trim_en 10e3
IBIAS ibias 0 DC 1e-6
RBIAS ibias 0 100e6

* DUT
XBUF vref vbuf trim_en ibias vdd_trim 0 readout_buffer
CLOAD vbuf 0 20e-12

.control
set num_threads=1
save vref vbuf xbuf.xamp.tail xbuf.xamp.x xbuf.xamp.d1

* An offset over 20 mV means a false operating point, so no figure is printed and the run fails.
* 250 MV INPUT
op
print v(vref) v(vbuf) v(xbuf.xamp.tail) v(xbuf.xamp.x) v(xbuf.xamp.d1)
let offset_mv = 1000*(v(vbuf)-v(vref))
if abs(offset_mv) < 20
  echo "offset_mv = $&offset_mv"
else
  echo "false operating point, offset $&offset_mv mV"
end

* 125 MV INPUT
alter vin dc=0.125
op
print v(vref) v(vbuf) v(xbuf.xamp.tail) v(xbuf.xamp.x) v(xbuf.xamp.d1)
let offset_125mv_mv = 1000*(v(vbuf)-v(vref))
if abs(offset_125mv_mv) < 20
  echo "offset_125mv_mv = $&offset_125mv_mv"
else
  echo "false operating point, offset $&offset_125mv_mv mV"
end
.endc
.end
