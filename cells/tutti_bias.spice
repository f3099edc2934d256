* tutti_bias

.subckt tutti_bias avdd avss ibias pd pdb nb pb pt

* reference diode on ibias
* every nmos copy is this self-cascoded pair, a 64 um2 lower device for matching under a 4x wider upper device
* the lower device runs 0.05 to 0.08 V under vdsat, in triode as a self-cascode's does
xnref_low nref ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnref_cas ibias ibias nref avss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* bias line filter, about 50 kOhm
xrfilter ibias nin avss sky130_fd_pr__res_high_po w=0.35 l=54

* turnaround into pb, 5 uA
xnturn_low nturn nin avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnturn_cas pcas nin nturn avss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* pmos reference, self-cascoded like every pb copy
* 72 um2 upper device for matching under an 8x wider cascode, 0.04 V under vdsat
* the 70 kOhm drain resistor sets its vsd near that of the copies at gp
* pcas sits 0.7 V under pb and biases the feeder's cascode
xpref_high pref pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpref_cas pdrain pb pref avdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=4 ad=13.9 as=20.9 pd=106 ps=154
xrdrain pdrain pb avss sky130_fd_pr__res_high_po w=0.35 l=75
xrcas pb pcas avss sky130_fd_pr__res_high_po w=0.35 l=140

* nb is copied back from pb, so no nmos sink can run ahead of the pmos sources and the tail
* the cascode, in its own well, holds the feeder's vsd within 0.3 V of the top sources' at every corner
xpfeed_high feed pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpfeed_cas feed_drain pb feed avdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=4 ad=13.9 as=20.9 pd=106 ps=154
xpfeed_hold ndiode pcas feed_drain feed_drain sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6
xnb_low nb_mid nb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnb_cas ndiode nb nb_mid avss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* nb line filter
xrnb ndiode nb avss sky130_fd_pr__res_high_po w=0.35 l=54

* trim unit reference, 0.98 uA into 43 units for a 0.53 mV step
* one fifth of an nb copy, drawn at 80 um2 with its cascode at 51 um2 because a
* 1.6 by 8 um copy set most of the step's spread from sample to sample
xntrim_low ntrim nb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
xntrim_cas pt nb ntrim avss sky130_fd_pr__nfet_g5v0d10v5 w=12.8 l=4 ad=3.71 as=3.71 pd=26.2 ps=26.2
xptrim pt pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 mult=43 m=43

* mos capacitor on the trim line, which grows as the units turn on during wake-up, so their common
* current rises slowly enough for the mirror load to follow and out dips by less than 1 mV
xpcap_pt avdd pt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=4 ad=14.5 as=21.8 pd=102 ps=153

* power-down inverter
xpinv pdb pd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xninv pdb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* power-down switches, the 5 uA goes to avss
xnoff_ibias ibias pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnoff_nin nin pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnoff_nb nb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpoff_pb pb pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpoff_pt pt pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

.ends tutti_bias
