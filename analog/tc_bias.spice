* treeclock bias generator
.subckt tc_bias vdd vss ibias_cp ibias_amp ibias_ring ibias_dac

* mirror the two branches
* low-Vt so the loop fits 1.71 V at ss -40 C, 2 um L for matching
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* set the current, K = 4 with 2 um L for matching and output resistance
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn2 pb nb nr vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 14 um sets 10 uA at tt
xr1 nr vss vss sky130_fd_pr__res_high_po_0p69 l=14
Cw_nb nb vss 3f
Cw_pb pb vss 1f

* start the loop from zero current
* The pull-up is a long weak PMOS, so start-up draws under 1 uA once the mirror of nb holds ns low.
xms3 ns vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror of nb, far stronger than the pull-up
xms2 ns nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* source on nb, so it is cut off while running
xms1 pb ns nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink 10 uA at each output, 1:1 with xmn1
xmo1 ibias_cp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo2 ibias_amp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo3 ibias_ring nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo4 ibias_dac nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends tc_bias
