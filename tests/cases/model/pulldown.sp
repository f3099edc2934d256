* pull-down of the model in power-down

.include cells/tutti_buffer.spice
.include benches/fixture.sp
.param vdd=3.3

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5 tutti_buffer
vpd pd_s 0 {vdd}
rpd pd_s pd 1k
vhold out 0 1.2

.control
op
let pulldown_kohm = v(out)/(-i(vhold) - v(out)/10k)/1000
print pulldown_kohm
.endc
.end
