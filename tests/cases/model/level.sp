* level of the model some time after waking

.include cells/tutti_buffer.spice
.include benches/fixture.sp
.param vdd=3.3

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5 tutti_buffer
vpd pd_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pd_s pd 1k

.control
save v(out)
tran 5n 30u
let out_v = v(out)[length(v(out))-1]
print out_v
.endc
.end
