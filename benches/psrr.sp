* supply rejection of the follower

.include cells/tutti_buffer.spice
.include cells/tutti_amp.spice
.include benches/fixture.sp
.param supply_ac=1

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 tutti_buffer
vpd pd_s 0 0
rpd pd_s pd 1k

.control
ac dec 20 10 10meg
let rejection_db = -db(v(out)/v(avdd))
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1k_db find rejection_db at=1k
wrdata psrr.txt rejection_db
.endc
.end
