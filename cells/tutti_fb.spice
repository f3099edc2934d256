* tutti_fb

.subckt tutti_fb avdd avss out inm rhi rlo sel_2v5

* mode line
xpsel selb sel_2v5 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnsel selb sel_2v5 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* feedback divider, 13 units over 12, out = vref x 25/12
* 9.9 kOhm units, 250 kOhm in all: 10 uA at 2.5 V, 62 kOhm at the tap, 67 nV/rtHz at out
* left on out in the 1.2 V mode, no switch in its path
xrf25 out f24 avss sky130_fd_pr__res_high_po w=2 l=60
xrf24 f24 f23 avss sky130_fd_pr__res_high_po w=2 l=60
xrf23 f23 f22 avss sky130_fd_pr__res_high_po w=2 l=60
xrf22 f22 f21 avss sky130_fd_pr__res_high_po w=2 l=60
xrf21 f21 f20 avss sky130_fd_pr__res_high_po w=2 l=60
xrf20 f20 f19 avss sky130_fd_pr__res_high_po w=2 l=60
xrf19 f19 f18 avss sky130_fd_pr__res_high_po w=2 l=60
xrf18 f18 f17 avss sky130_fd_pr__res_high_po w=2 l=60
xrf17 f17 f16 avss sky130_fd_pr__res_high_po w=2 l=60
xrf16 f16 f15 avss sky130_fd_pr__res_high_po w=2 l=60
xrf15 f15 f14 avss sky130_fd_pr__res_high_po w=2 l=60
xrf14 f14 f13 avss sky130_fd_pr__res_high_po w=2 l=60
xrf13 f13 tap avss sky130_fd_pr__res_high_po w=2 l=60
xrf12 tap f11 avss sky130_fd_pr__res_high_po w=2 l=60
xrf11 f11 f10 avss sky130_fd_pr__res_high_po w=2 l=60
xrf10 f10 f9 avss sky130_fd_pr__res_high_po w=2 l=60
xrf9 f9 f8 avss sky130_fd_pr__res_high_po w=2 l=60
xrf8 f8 f7 avss sky130_fd_pr__res_high_po w=2 l=60
xrf7 f7 f6 avss sky130_fd_pr__res_high_po w=2 l=60
xrf6 f6 f5 avss sky130_fd_pr__res_high_po w=2 l=60
xrf5 f5 f4 avss sky130_fd_pr__res_high_po w=2 l=60
xrf4 f4 f3 avss sky130_fd_pr__res_high_po w=2 l=60
xrf3 f3 f2 avss sky130_fd_pr__res_high_po w=2 l=60
xrf2 f2 f1 avss sky130_fd_pr__res_high_po w=2 l=60
xrf1 f1 avss avss sky130_fd_pr__res_high_po w=2 l=60

* feed-forward across the upper 13 units, 0.5 pF against about 0.5 pF of input gate and switch at the tap
* without it the tap's 62 kOhm makes a pole near 5 MHz, against a crossover near 2 MHz
* bottom plate on out
xcff tap out sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* selector, inm to out or to the tap, gate current only
* nmos alone: an open switch has its gate on avss, half a volt or more under both its ends
xnunity inm selb out avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=23 ps=46
xntap inm sel_2v5 tap avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* trim reference divider of the 1.2 V mode, 70.6 mV across the replica's gates
* equal units, two in parallel over eight in series, so the ratio has no temperature coefficient
* opened at its foot in the 2.5 V mode, where it would draw 43 uA
* the foot switch takes 0.15% of the string at ss_cold
xrtrim_top1 out ttap avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_top2 out ttap avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom1 ttap t1 avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom2 t1 t2 avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom3 t2 t3 avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom4 t3 t4 avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom5 t4 t5 avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom6 t5 t6 avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom7 t6 t7 avss sky130_fd_pr__res_high_po w=1 l=20
xrtrim_bottom8 t7 tfoot avss sky130_fd_pr__res_high_po w=1 l=20
xntfoot tfoot selb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* trim reference divider of the 2.5 V mode, 70.4 mV across one unit near 1.2 V
* a half unit over 35, so one unit is out x 2/71 = vref x 50/852, 0.2% under the 1.2 V mode's vref/17
* 13.6 kOhm units, 5 uA at 2.5 V, opened at its foot in the 1.2 V mode
xrtrim2v5_top1 out u35 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_top2 out u35 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_35 u35 u34 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_34 u34 u33 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_33 u33 u32 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_32 u32 u31 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_31 u31 u30 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_30 u30 u29 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_29 u29 u28 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_28 u28 u27 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_27 u27 u26 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_26 u26 u25 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_25 u25 u24 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_24 u24 u23 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_23 u23 u22 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_22 u22 u21 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_21 u21 u20 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_20 u20 u19 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_19 u19 u18 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_18 u18 u17 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_17 u17 u16 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_16 u16 u15 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_15 u15 u14 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_14 u14 u13 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_13 u13 u12 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_12 u12 u11 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_11 u11 u10 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_10 u10 u9 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_9 u9 u8 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_8 u8 u7 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_7 u7 u6 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_6 u6 u5 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_5 u5 u4 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_4 u4 u3 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_3 u3 u2 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_2 u2 u1 avss sky130_fd_pr__res_high_po w=1 l=40
xrtrim2v5_1 u1 ufoot avss sky130_fd_pr__res_high_po w=1 l=40
xnufoot ufoot sel_2v5 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* replica gates, out and the trim tap in the 1.2 V mode, 1.197 and 1.127 V in the 2.5 V mode
xnrhi_unity rhi selb out avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xnrhi_2v5 rhi sel_2v5 u17 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xnrlo_unity rlo selb ttap avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xnrlo_2v5 rlo sel_2v5 u16 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends tutti_fb
