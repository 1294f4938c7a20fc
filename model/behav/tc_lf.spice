* treeclock loop filter, ideal parts
.subckt tc_lf vctrl vint vss
R1 vctrl vint 25k
C1 vint vss 20p
C2 vctrl vss 0.67p
.ends tc_lf
