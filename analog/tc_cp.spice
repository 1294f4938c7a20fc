* treeclock charge pump
.subckt tc_cp vdd vss up upb dn dnb ibias icp_ref vctrl vrep

* pump current reference
* Every copy of icp_ref sits under a cascode on vcascp, so p0, p1 and p2 see the same drain
* voltage and the source nodes of the steering pairs carry only a small cascode drain. Each
* millivolt that such a node steps between idle and on is charge taken from the pulse.
xp0 p0_d icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ 4 um long for output resistance
xp0c icp_ref vcascp p0_d vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same as p1c, holds p0 at the copies' drain voltage
* down reference, wide-swing cascode so the sink sees the same drain voltage as its diode
xp2 p2_d icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ copy of p0
xp2c dref vcascp p2_d vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of p1c
xn0c dref vcasc dref_x vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ W/L 40 kept, short for a small drain
xn0 dref_x dref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion, 2 um long
* n cascode bias, a narrow diode on a quarter of the pump current
xp3 vcasc icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ quarter copy
xnb vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets about 0.2 V across n0 and n1
* p cascode bias, a narrow diode on the amplifier's bias
* It takes no current from icp_ref, so the cascoded diode p0 cannot start with no current.
xncb vcascp bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of nbd, 2.5 uA
xpcb vcascp vcascp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow and long, leaves 0.15 to 0.2 V across p1c at 0.78 vdd
Cw_dref dref vss 2f
Cw_vcasc vcasc vss 2f
Cw_vcascp vcascp vss 2f

* up source and its steering pair
xp1 p1_d icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ copy of p0
xp1c src_up vcascp p1_d vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ W/L 40 for headroom at 0.78 vdd, small drain on src_up
xsu1 vctrl upb src_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, min L
xsu2 vrep up src_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, min L
Cw_src_up src_up vss 1f

* down sink and its steering pair
xn1 sink_x dref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of n0
xn1c src_dn vcasc sink_x vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of n0c, small drain on src_dn
xsd1 vctrl dn src_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, min L
xsd2 vrep dnb src_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, min L
Cw_src_dn src_dn vss 1f

* amplifier bias
xpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA diode
xpt tail_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of pb
xpn bias_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of pb
xnbd bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode
xnt tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of nbd
Cw_ibias ibias vss 1f
Cw_bias_n bias_n vss 1f

* replica amplifier, n and p input pairs for the whole control range
* vrep must take the whole pump current while one steering pair is on, so each input pair drives
* it through 1:4 mirrors. The mirrors are 1 um long to keep their poles far above the unity gain.
* n pair
xan1 an_l vctrl tail_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low Vt, weak inversion
xan2 an_r vrep tail_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xal1 an_l an_l vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt diode for headroom
xal2 an_r an_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao1 vrep an_l vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ output source, 4x
xac1 an_m an_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy to the sink side
xac2 an_m an_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xao2 vrep an_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ output sink, 4x
* p pair
xap1 ap_l vctrl tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low Vt, weak inversion
xap2 ap_r vrep tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbl1 ap_l ap_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xbl2 ap_r ap_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo1 vrep ap_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ output sink, 4x
xbc1 ap_m ap_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy to the source side
xbc2 ap_m ap_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xbo2 vrep ap_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ output source, 4x
Cw_tail_n tail_n vss 1f
Cw_tail_p tail_p vss 1f

* dummy node
Xcd0 vrep vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xcd1 vrep vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cw_vrep vrep vss 3f

.ends tc_cp
