* trim correction of the model on wake-up, what is left of it at trim_ready

.include cells/tutti_buffer.spice
.include benches/fixture.sp
.param vdd=3.3
.csparam ready_at={2.01u + trim_ready}

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5 tutti_buffer
vpd pd_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pd_s pd 1k

.control
save v(out)
tran 5n 40u
meas tran out_ready find v(out) at=$&ready_at
let final = v(out)[length(v(out))-1]
let left_mv = (final - out_ready)*1000
print left_mv
.endc
.end
