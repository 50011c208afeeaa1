readout_buffer loop gain into 20 pF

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
IBIASREF ibias_ref 0 DC 1e-6
RBIASREF ibias_ref 0 100e6
XREF vref vbuf_ref trim_en ibias_ref vdd_trim 0 readout_buffer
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
.endc
.end
