* offset of the model at one code

.include cells/tutti_buffer.spice
.include benches/fixture.sp
.param vdd=3.3

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5 tutti_buffer
vpd pd_s 0 0
rpd pd_s pd 1k

.control
op
let offset_mv = (v(out) - v(vref))*1000
let error_2v5_mv = (v(out) - v(vref)*25/12)*1000
print offset_mv error_2v5_mv
.endc
.end
