* tutti_output

.subckt tutti_output avdd avss gp gn out pd

* pmos side, sense resistor and clamp
* 110 Ohm against the clamp threshold limits near 9 mA
* w=300 still gives 5 mA into a short at ss, 3.0 V and -40 C
xrsense_p avdd psource sky130_fd_pr__res_generic_po w=12 l=27.6
xpout out gp psource avdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=10 ad=45 as=52 pd=318 ps=366
xpclamp gp psource avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* nmos side, sense resistor and clamp
* 90 Ohm limits near 8 mA
xrsense_n nsource avss sky130_fd_pr__res_generic_po w=12 l=22.6
xnout out gn nsource avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=65
xnclamp gn nsource avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* weak pull-down in power-down
xnpull out pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends tutti_output
