* tutti_comp

.subckt tutti_comp avss out gn

* about 2.6 kOhm, body on avss
* its zero near 25 MHz holds 50 deg at ff_hot with 100 pF on out, where 1 kOhm held 46 deg,
* and the gain margin at ss_cold stays above 11 dB
xrzero gn mid avss sky130_fd_pr__res_high_po w=1.41 l=10
* about 3.1 pF, 4.3 MHz with the pair's 85 uA/V and 3.3 MHz at ss and 105 C
xcmiller mid out sky130_fd_pr__cap_mim_m3_1 w=39 l=39

.ends tutti_comp
