* treeclock loop filter
.subckt tc_lf vctrl vint vss

* zero resistor
* 0.69 um wide, 52 um long: 25.0 kOhm at tt
Xr vctrl vint vss sky130_fd_pr__res_high_po_0p69 l=52

* integrating capacitor
* eleven 30 x 30 um plates, the generator's largest, make 20.0 pF at tt
Xc1_0 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_1 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_2 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_3 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_4 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_5 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_6 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_7 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_8 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_9 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_10 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ripple capacitor
* 18.15 um square: 0.67 pF at tt
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15

.ends tc_lf
