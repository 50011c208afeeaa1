readout_buffer loop gain into 20 pF at 250 mV and 125 mV inputs

* FORCE
VIN vin_src 0 DC 0.25
RIN vin_src vref 1e6
XCREF vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
VTRIM vdd_trim 0 DC {vtrim}
REN vdd_trim trim_en 10e3
IBIAS ibias 0 DC 1e-6
RBIAS ibias 0 100e6

* DUT
* The open amplifier is wired as the follower here so that the feedback wire can be broken.
XAMP vref fb vbuf trim_en ibias vdd_trim 0 readout_amp
CLOAD vbuf 0 20e-12

* REFERENCE BUFFER
* The closed cell with its own bias shows that the probe leaves the operating point unchanged.
* It has its own copy of vref, because its input would otherwise load vref and lift the margin.
RINREF vin_src vref_ref 1e6
XCREFREF vref_ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
IBIASREF ibias_ref 0 DC 1e-6
RBIASREF ibias_ref 0 100e6
XREF vref_ref vbuf_ref trim_en ibias_ref vdd_trim 0 readout_buffer
CLOADREF vbuf_ref 0 20e-12

* PROBE
* Middlebrook double injection, DC 0 in both sources so the operating point is unchanged.
VPROBE vbuf fb DC 0 AC 1
IPROBE 0 fb DC 0 AC 0

.control
set num_threads=1
save vbuf vbuf_ref fb vref vprobe#branch xamp.x xamp.d1 xamp.tail
op
print v(vref) v(vbuf) v(fb) v(xamp.x) v(xamp.d1) v(xamp.tail)
let op_shift_uv = 1e6*(v(vbuf)-v(vbuf_ref))
echo "op_shift_uv = $&op_shift_uv"

* VOLTAGE INJECTION
ac dec 20 0.1 1e9
let tv = -v(vbuf)/v(fb)

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1e9
let ti = -i(vprobe)/(i(vprobe)+1)

* LOOP GAIN
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_gain_db = loop_db[0]
meas ac crossing when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossing
let unity_hz = crossing
let phase_margin_deg = 180+crossing_deg
echo "loop_gain_db = $&loop_gain_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"

* 125 MV INPUT
* The measures take new names, because a failed meas would otherwise keep the 250 mV value.
alter vin dc=0.125
alter vprobe acmag=1
alter iprobe acmag=0
op
print v(vref) v(vbuf) v(fb) v(xamp.x) v(xamp.d1) v(xamp.tail)
let op_shift_125mv_uv = 1e6*(v(vbuf)-v(vbuf_ref))
echo "op_shift_125mv_uv = $&op_shift_125mv_uv"
ac dec 20 0.1 1e9
let tv = -v(vbuf)/v(fb)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1e9
let ti = -i(vprobe)/(i(vprobe)+1)
let loop = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_gain_125mv_db = loop_db[0]
meas ac crossing_125mv when loop_db=0 fall=1
meas ac crossing_125mv_deg find loop_deg at=crossing_125mv
let unity_125mv_hz = crossing_125mv
let phase_margin_125mv_deg = 180+crossing_125mv_deg
echo "loop_gain_125mv_db = $&loop_gain_125mv_db"
echo "unity_125mv_hz = $&unity_125mv_hz"
echo "phase_margin_125mv_deg = $&phase_margin_125mv_deg"
.endc
.end
