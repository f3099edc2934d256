* steepest slope of the model's out, stepped from 0.2 V to the reference

.include cells/tutti_buffer.spice
.include benches/fixture.sp
.param vdd=3.3 vref_start=0.2 vref_edge=5u

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5 tutti_buffer
vpd pd_s 0 0
rpd pd_s pd 1k

.control
save v(out)
tran 2n 10u
let slope = deriv(v(out))
meas tran slope_max max slope from=5u to=8u
let slew_v_us = slope_max/1e6
print slew_v_us
.endc
.end
