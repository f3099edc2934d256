* loop gain of the model, read from the closed loop as beta out over (vref - beta out)

.include cells/tutti_buffer.spice
.include benches/fixture.sp
.param vdd=3.3
.csparam beta={1 - sel_2v5*13/25}

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5 tutti_buffer
vpd pd_s 0 0
rpd pd_s pd 1k
vstimulus vref_s vref dc 0 ac 1

.control
ac dec 40 1 1g
let loop_gain = $&beta*v(out)/(v(vref) - $&beta*v(out))
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugb_hz when gain_db=0
meas ac phase_ugb find phase_deg at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let phase_margin_deg = 180 + phase_ugb
print dc_gain_db ugb_mhz phase_margin_deg
wrdata loop.txt gain_db phase_deg
.endc
.end
