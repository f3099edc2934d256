* follower offset at every trim code

.include cells/tutti_buffer.spice
.include cells/tutti_amp.spice
.include benches/fixture.sp

xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 tutti_buffer
vpd pd_s 0 0
rpd pd_s pd 1k

.control
let code = 0
while code < 64
  alterparam code = $&code
  reset
  op
  let offset_mv = (v(out) - v(vref))*1000
  echo "$&code $&offset_mv" >> trim_sweep.txt
  let code = code + 1
end
let offset_code63_mv = offset_mv
print offset_code63_mv
.endc
.end
