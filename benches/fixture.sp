* common surroundings of the buffer benches

.param code=32 sel_2v5=0 cl=20p supply_ac=0 ground_ac=0 vref_on_avss=0 supply_start={vdd} ramp=1u vref_start=1.2 vref_edge=1u vref_ac=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* supplies
* the bias generator and the trim pins sit on avdd in the product, so they ramp and ripple with it
.csparam supply={vdd} half={vdd/2}
vavdd avdd 0 dc {vdd} ac {supply_ac} pwl(0 {supply_start} {ramp} {vdd})
vavss avss 0 dc 0 ac {ground_ac}

* reference through the bandgap's output resistance, stepped from vref_start by the step bench
* vref_return carries the ground ripple when the bandgap shares avss (vref_on_avss=1)
vref_source vref_s vref_r dc 1.2 ac {vref_ac} pwl(0 {vref_start} {vref_edge} {vref_start} {vref_edge+10n} 1.2)
vref_return vref_r 0 dc 0 ac {vref_on_avss*ground_ac}
rref vref_s vref 2k

* bias current from the bias generator's own supply
vbias_supply bias_s 0 dc {vdd} ac {supply_ac} pwl(0 {supply_start} {ramp} {vdd})
ibias bias_s ibias 5u
rbias bias_s ibias 20meg
cbias bias_s ibias 0.5p

* trim code on the pins
vtrim0 trim_s0 0 dc {b0*vdd} ac {b0*supply_ac} pwl(0 {b0*supply_start} {ramp} {b0*vdd})
vtrim1 trim_s1 0 dc {b1*vdd} ac {b1*supply_ac} pwl(0 {b1*supply_start} {ramp} {b1*vdd})
vtrim2 trim_s2 0 dc {b2*vdd} ac {b2*supply_ac} pwl(0 {b2*supply_start} {ramp} {b2*vdd})
vtrim3 trim_s3 0 dc {b3*vdd} ac {b3*supply_ac} pwl(0 {b3*supply_start} {ramp} {b3*vdd})
vtrim4 trim_s4 0 dc {b4*vdd} ac {b4*supply_ac} pwl(0 {b4*supply_start} {ramp} {b4*vdd})
vtrim5 trim_s5 0 dc {b5*vdd} ac {b5*supply_ac} pwl(0 {b5*supply_start} {ramp} {b5*vdd})
rtrim0 trim_s0 trim0 1k
rtrim1 trim_s1 trim1 1k
rtrim2 trim_s2 trim2 1k
rtrim3 trim_s3 trim3 1k
rtrim4 trim_s4 trim4 1k
rtrim5 trim_s5 trim5 1k

* output level pin, high for 2.5 V
vsel sel_s 0 dc {sel_2v5*vdd} ac {sel_2v5*supply_ac} pwl(0 {sel_2v5*supply_start} {ramp} {sel_2v5*vdd})
rsel sel_s sel_2v5 1k

* test pin load
rload out avss 10k
cload out avss {cl}
