* tutti_core

.subckt tutti_core avdd avss inp inm gn pb pt trim0 trim1 trim2 trim3 trim4 trim5

* tail, two pb units, 10 uA
xptail_high1 tail1 pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.6 ps=24.6
xptail_cas1 cs pb tail1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=4 ad=13.9 as=20.9 pd=106 ps=154
xptail_high2 tail2 pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.6 ps=24.6
xptail_cas2 cs pb tail2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=4 ad=13.9 as=20.9 pd=106 ps=154

* input pair, wells on the common source
* w/l 80 keeps it near weak inversion at 5 uA, 320 um2 each for 0.7 mV vt sigma
xpinm dl inm cs cs sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=8 ad=20.9 as=26.1 pd=154 ps=192
xpinp gn inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=8 ad=20.9 as=26.1 pd=154 ps=192

* mirror load
* vgs at 6 uA close to the output nmos gate, so gn sits near dl
xnload_diode dl dl avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=21 ps=32
xnload_out gn dl avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=21 ps=32

* trim units, 2^k for bit k, one instance per drawn unit
* 0.5 by 20 um holds a 25 nA unit to about 3% sigma
xpunit0_1 unit0 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit1_1 unit1 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit1_2 unit1 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit2_1 unit2 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit2_2 unit2 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit2_3 unit2 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit2_4 unit2 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_1 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_2 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_3 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_4 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_5 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_6 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_7 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit3_8 unit3 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_1 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_2 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_3 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_4 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_5 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_6 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_7 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_8 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_9 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_10 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_11 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_12 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_13 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_14 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_15 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit4_16 unit4 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_1 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_2 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_3 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_4 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_5 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_6 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_7 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_8 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_9 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_10 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_11 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_12 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_13 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_14 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_15 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_16 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_17 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_18 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_19 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_20 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_21 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_22 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_23 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_24 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_25 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_26 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_27 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_28 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_29 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_30 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_31 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpunit5_32 unit5 pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* fixed unit opposite the msb, so code 32 is balanced
xpunit_fixed unit_fixed pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpsteer_fixed dl avss unit_fixed avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* steering, a set bit sends its units to gn
xpsteer0_out gn trim0_b unit0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer0_diode dl trim0 unit0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer1_out gn trim1_b unit1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer1_diode dl trim1 unit1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer2_out gn trim2_b unit2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer2_diode dl trim2 unit2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer3_out gn trim3_b unit3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer3_diode dl trim3 unit3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer4_out gn trim4_b unit4 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer4_diode dl trim4 unit4 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer5_out gn trim5_b unit5 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsteer5_diode dl trim5 unit5 avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* bit inverters
xpbit0 trim0_b trim0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnbit0 trim0_b trim0 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpbit1 trim1_b trim1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnbit1 trim1_b trim1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpbit2 trim2_b trim2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnbit2 trim2_b trim2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpbit3 trim3_b trim3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnbit3 trim3_b trim3 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpbit4 trim4_b trim4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnbit4 trim4_b trim4 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpbit5 trim5_b trim5 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnbit5 trim5_b trim5 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends tutti_core
