* tutti_comp

.subckt tutti_comp avss out gn

* about 1 kOhm zero, body on avss
xrzero gn mid avss sky130_fd_pr__res_high_po w=1.41 l=3
* 4 pF for 3.3 MHz with the pair's 85 uA/V
xcmiller mid out sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends tutti_comp
