* loop gain, broken between the output and tutti_fb

.include cells/tutti_bias.spice
.include cells/tutti_core.spice
.include cells/tutti_classab.spice
.include cells/tutti_output.spice
.include cells/tutti_comp.spice
.include cells/tutti_fb.spice
.include cells/tutti_amp.spice
.include benches/fixture.sp

xdut avdd avss vref inm out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 rhi rlo tutti_amp
xfb avdd avss fb inm rhi rlo sel_2v5 tutti_fb
vpd pd_s 0 0
rpd pd_s pd 1k

* closed at dc, open at every analysed frequency
lbreak out fb 1g
cinject fb inject 1
vinject inject 0 dc 0 ac 1

.control
ac dec 40 1 1g
let loop_gain = -v(out)/v(fb)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugb_hz when gain_db=0
meas ac phase_ugb find phase_deg at=ugb_hz
meas ac f180_hz when phase_deg=-180
meas ac gain_f180 find gain_db at=f180_hz
let phase_margin_deg = 180 + phase_ugb
let ugb_mhz = ugb_hz/1e6
let gain_margin_db = -gain_f180
print dc_gain_db ugb_mhz phase_margin_deg gain_margin_db
wrdata loop.txt gain_db phase_deg
.endc
.end
