* tutti_bias

.subckt tutti_bias avdd avss ibias pd pdb nb pb pt

* reference diode on ibias
* every nmos copy is this self-cascoded pair: 64 um2 lower device for matching,
* 4x wider upper device so the lower one sits just in saturation at 5 uA
xnref_low nref ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnref_cas ibias ibias nref avss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* bias line filter, about 50 kOhm
xrfilter ibias nb avss sky130_fd_pr__res_high_po w=0.35 l=54

* turnaround into pb, 5 uA
* the diode shift drops the copy's drain to about the reference's own
xnturn_low nturn nb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnturn_cas nshift nb nturn avss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
xnturn_shift pb pb nshift avss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* pmos reference, self-cascoded like every pb copy
* 72 um2 upper device for matching, 8x wider cascode
* the 70 kOhm drain resistor sets its vsd near that of the copies at gp
xpref_high pref pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpref_cas pdrain pb pref avdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=4 ad=13.9 as=20.9 pd=106 ps=154
xrdrain pdrain pb avss sky130_fd_pr__res_high_po w=0.35 l=75

* trim unit reference, 1 uA into 42 units
* one fifth of an nb copy, and 42 units give a 0.52 mV step
xntrim_low ntrim nb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.8 ps=3.8
xntrim_cas pt nb ntrim avss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.4 ps=13.4
xptrim pt pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 mult=42 m=42

* power-down inverter
xpinv pdb pd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xninv pdb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* power-down switches, the 5 uA goes to avss
xnoff_ibias ibias pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnoff_nb nb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpoff_pb pb pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpoff_pt pt pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

.ends tutti_bias
