* treeclock ring oscillator
.subckt tc_ring vdd vss vctrl band0 band1 ref mux_sel fb tap out icp_ref ibias ref_rep

* bias input
* 1 um L for matching, tails 10 uA (PMOS pair) and 2.5 uA (NMOS pair), fixed part 6.1 uA
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpt tailp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpn bn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf nv ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.8 l=1 nf=2 ad=1.421 as=2.842 pd=10.38 ps=20.76 $ eight times the old 1.25 uA, trimmed so I_vtoi holds at 0.4 V
xmnb bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnt tailn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier input pairs
* The PMOS pair covers the bottom of the control range and the NMOS pair the top, where
* 0.22*vdd of headroom is too little for a PMOS pair. Each pair sits in its own well.
xmp1 a vs tailp tailp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp2 a2 vctrl tailp tailp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmn1 c vs tailn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 d vctrl tailn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold and sum
* short L keeps the mirror poles above 300 MHz, low-Vt so the PMOS pair stays saturated at ss
xmpc c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcs a2 c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpds a d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna2 a2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
xmno g a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne e a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe e e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpo g e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_g g vss 1f

* forced resistor
* The compensation capacitor goes from g to vdd, not across xmpr, because a Miller
* capacitor's current would pass through the copy and put a zero near 7 MHz in I_vtoi.
* xmpr is wide enough to stay saturated with 0.22*vdd across it at the top of the range.
* I_vtoi runs at eight times its first value, so the relative thermal noise of xmpr, xmprc,
* xrdeg and xmnv drops, and the band legs mirror nv into larger bias diodes.
xmpr vs g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ eight times wider for eight times the current at the old overdrive
xrdeg vs vss vss sky130_fd_pr__res_high_po_0p69 l=23.3 $ two in parallel, each a quarter of 103 um less the end resistance, for eight times the current
xrdeg2 vs vss vss sky130_fd_pr__res_high_po_0p69 l=23.3 $ the second half, rather than a shorter resistor whose voltage coefficient bends I_vtoi
xcg g vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ less by the gate area that xmpr and xmprc gained, so the V-to-I keeps its bandwidth
Cw_vs vs vss 2f

* copy of the resistor current plus the fixed part
xmprc nv g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ matches xmpr
xmnv nv nv vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=33.16 ps=41.45 $ 2 um L for low gm/I, twice as wide as the legs' old ratio, so nv and the legs' ratio hold
Cw_nv nv vss 2f

* charge pump reference
* alpha = 0.55 of the first I_vtoi, 0.08 of today's, at the legs' L so the ratio holds
xmncp icp_ref nv vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.88 ps=5.88 $ trimmed on icp_ref over the control range

* band decode
xmdn1 t1b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn2 t1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp1 t1m band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdp2 t1b band1 t1m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdn3 t1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp3 t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdn4 t3b band0 t3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn5 t3m band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp4 t3b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdp5 t3b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdn6 t3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp6 t3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_t1 t1 vss 1f
Cw_t3 t3 vss 1f

* band legs
* Thermometer legs give mirror ratios of 0.3, 0.46, 0.71 and 1.1 (legs over xmnv), in the
* first design's proportions.
* Leg 0 has a switch tied on so that every leg sees the same drop. Legs are at xmnv's 2 um L
* for the ratio and trimmed on the ring bench's currents. The switches are 4 um wide for the
* fourfold leg current.
xmnl0 leg0 nv vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=2 nf=2 ad=1.3775 as=2.755 pd=10.08 ps=20.16
xmnw0 vbp vdd leg0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnl1 leg1 nv vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmnw1 vbp t1 leg1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnl2 leg2 nv vss vss sky130_fd_pr__nfet_01v8 w=8.18 l=2 nf=2 ad=1.1861 as=2.3722 pd=8.76 ps=17.52
xmnw2 vbp band1 leg2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnl3 leg3 nv vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=2 nf=2 ad=1.769 as=3.538 pd=12.78 ps=25.56
xmnw3 vbp t3 leg3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starving bias
* The diodes carry far more current than the first design's quarter-size ones, so their
* noise is small beside the stages' own and the bias poles stay above 15 MHz.
* The starving PMOS run at 1.8 times the starving NMOS's current. With equal currents
* the NMOS, whose copy of vbn sits at a larger drain voltage, sank 1.4 to 1.75 times what
* the PMOS gave, so a rising node still crept towards vdd when the next edge came and an
* early injected edge moved the ring by about twice its own lead at ff.
xmpbd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 0.56 of a starving PMOS, so each carries 1.8 times the leg current
xmpbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=18 ad=15.66 as=17.4 pd=113.22 ps=125.8 $ twice xmpbd, so the starving NMOS keeps the leg current
xmnbd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.3 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ twice a starving NMOS, its flicker was the largest single term
Cw_vbp vbp vss 3f
Cw_vbn vbn vss 3f

* starved inverters
* Switches are at minimum L with low-Vt NMOS for ss. Starving devices are at twice the
* minimum L for flicker (0.35 um is the low-Vt PMOS minimum), sized for the ss band 3 top.
xmps1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmpi1 n1 n5 sp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmni1 n1 n5 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmns1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

xmps2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmpi2 tap n1 sp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmni2 tap n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmns2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

xmps3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmpi3 n3 tap sp3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmni3 n3 tap sn3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmns3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

xmps4 sp4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmpi4 fb n3 sp4 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmni4 fb n3 sn4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmns4 sn4 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* select window
* A latch that is armed on fb's (N-1)th rise while mux_sel is high, set on the next fall of
* fb, and cleared once fb is high and either n1 has risen or a starved copy of fb has. selb
* moves first and sel follows, so at the set the reference branch pulls up before the fb
* branch lets go, and at the clear the fb branch pulls down before the reference lets go.
xmnfi fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the only load on fb
xmpfi fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ strong pull-up, so fbb rises early in fb's fall
xmnfk fbk fbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks two flip-flops, the delay and the park gate
xmpfk fbk fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clocks two flip-flops, the delay and the park gate
xmnfs fbs fbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the set device alone, for a sharp set
xmpfs fbs fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.6 ps=5.6 $ drives the set device alone, for a sharp set

* sample mux_sel on fb's rise, and again one cycle later
xsampledp1 sampled_xs mux_sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsampledp2 sampled_x fbk sampled_xs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsampledn1 sampled_x mux_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampledp3 sampled_y fbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsampledn2 sampled_y sampled_x sampled_ys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampledn3 sampled_ys fbk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampledp4 sampled_z sampled_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsampledn4 sampled_z fbk sampled_zs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampledn5 sampled_zs sampled_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplednq sampled sampled_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampledpq sampled sampled_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbeforep1 before_xs sampled vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbeforep2 before_x fbk before_xs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbeforen1 before_x sampled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeforep3 before_y fbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbeforen2 before_y before_x before_ys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeforen3 before_ys fbk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeforep4 before_z before_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbeforen4 before_z fbk before_zs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeforen5 before_zs before_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeforenq before before_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeforepq before before_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfirstn first before vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirstp first before vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference input
* refb is fb's input inverter copied onto ref_rep, so fb and ref_rep keep equal loads.
xmnri refb ref_rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpri refb ref_rep vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* arm on the first rise in a window only, and only while the reference is low
* mux_sel in the stack keeps a flip-flop's state at power-up from setting the select.
* The set stays off while ref_rep is high. A reference that is already high at fb's fall
* leads by more than half a period, and that cycle is not injected. One that rises after
* the set turns the set off before the injected edge reaches n1, so the clear never has
* to overpower it.
xmnn1 armb sampled armb_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnn2 armb_s1 first armb_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnn3 armb_s2 mux_sel armb_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnn4 armb_s3 refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn1 armb sampled vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn2 armb first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn3 armb mux_sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn4 armb refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* starved copy of fb, about 3T/10 late with the clear
* Devices are a sixteenth of a ring stage's on the same bias, so the delay tracks the period.
* The two that carry fbd's rise are an eighth, because a missing reference edge costs the
* whole rise delay and the clear.
xxd1ps xd1_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xxd1p fbd1 fbk xd1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxd1n fbd1 fbk xd1_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxd1ns xd1_n vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ an eighth of a stage's, for fbd's rise
xxd2ps xd2_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ an eighth of a stage's, for fbd's rise
xxd2p fbd fbd1 xd2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxd2n fbd fbd1 xd2_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxd2ns xd2_n vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch
* The clear qualifies n1 with n3 low rather than fb high, because n3 rises a stage
* before fb falls, so no clear term is on while the set pulls up.
xmn3n n3b n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on n3
xmn3p n3b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ light load on n3
xmpl1 selp_s armb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpl2 selp fbs selp_s vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ sets at fb's fall
xmnc1 selp n1 selp_c vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ low Vt, acts early on n1's slow edge
xmnc2 selp fbd selp_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc3 selp_c n3b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* A reference edge that meets the ring's own edge can cut the wave down to a runt, and
* the ring then settles with n5 held low by the reference and fb low, which neither term
* above clears. The whole ring settled at the reference's level (n5 low, n1 high, tap low,
* n3 high, fb low) with ref_rep high clears the select then. A ring edge in flight anywhere
* breaks that pattern, so the gate never hands back to a rising fb. Its inputs come from
* the inverters already on n1 and n3, so only tap and n5 carry a new gate. Two NOR3 gates
* rather than one NOR6 halve the series pull-ups, which took about 0.6 T to act.
xmpp1 park_s1 refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpp2 park_s2 dw1 park_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpp3 parkr dw3 park_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnp1 parkr refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnp2 parkr dw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnp3 parkr dw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpp4 park_s4 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpp5 park_s5 n5 park_s4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpp6 parkf fbk park_s5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnp4 parkf tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnp5 parkf n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnp6 parkf fbk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc4 selp parkr selp_k vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a stack on selp itself, which carries the drivers' gates, took 1.4 ns
xmnc5 selp_k parkf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk selp selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmpk selp selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* select drivers
* selb comes one gate after the latch and sel two, so selb leads at the set and the clear.
xmnsb selb selp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 36 um of mux gates
xmpsb selb selp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 36 um of mux gates
xmnsa sela selp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpsa sela selp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56
xmnss sel sela vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 36 um of mux gates, fast fall at the clear
xmpss sel sela vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 36 um of mux gates
Cw_fbb fbb vss 1f
Cw_fbk fbk vss 2f
Cw_fbs fbs vss 1f
Cw_armb armb vss 0.5f
Cw_selp selp vss 1f
Cw_sela sela vss 1f
Cw_sel sel vss 2f
Cw_selb selb vss 2f

* injection mux
* out = !((fb & !sel) | (ref_rep & sel)) as two series branches each way. The pull-up needs
* only the fb/selb-off and ref_rep/sel-off pairs because sel and selb are complementary.
* Each branch has its own starving devices, its data device next to them and its select
* device at n5, so the idle branch's off select device keeps its inner nodes, which follow
* ref_rep, off n5 and off the ring's starving nodes. With the data devices at n5 and one
* shared starving pair, the reference level moved the period by 1.3%. The branches have the
* same devices, so ref_rep and fb see the same delay.
* The on select device's channel swings with n5 and slowed the stage by about 130 ps at tt,
* so the select devices are half the data devices' width and the starving devices twice a
* stage's, which keeps the former band plan.
xmps5 sp5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86 $ twice a stage's
xmpma pa fb sp5 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmpmd n5 sel pa vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ half the data device, its channel loads n5
xmnmb n5 selb na vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half the data device, its channel loads n5
xmnma na fb sn5 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmns5 sn5 vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.3 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ twice a stage's
xmps6 sq5 vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86 $ as xmps5
xmpmc pb ref_rep sq5 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmpmb n5 selb pb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as xmpmd
xmnmd n5 sel nb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as xmnmb
xmnmc nb ref_rep sm5 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmns6 sm5 vbnr vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.3 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ as xmns5

* reference path bias
* The replica and the mux's reference branch take vbp and vbn through an RC of about
* 40 ns, so the reference's own edges kick these local nodes and not the ring's bias. Fed
* straight, they moved the periods next to a reference edge by up to 4 ps at tt.
xrrp vbp vbpr vss sky130_fd_pr__res_high_po_0p69 l=35 $ about 100 kOhm
xcrp vbpr vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF
xrrn vbn vbnr vss sky130_fd_pr__res_high_po_0p69 l=35 $ as xrrp
xcrn vbnr vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ as xcrp

* reference replica
* The reference passes copies of stages 3 and 4, whose outputs carry the loads of n3 and
* fb, so ref_rep reaches the PFD and the mux with fb's edge. Two inverting stages keep the
* rising reference edge that both act on. A plain inverter in place of the first copy gave
* ref_rep a sharper start and a slower top than fb, 14 ps of skew at 480 MHz.
xmpsq spq vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmpiq refi ref spq vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmniq refi ref snq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmnsq snq vbnr vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmpsr spr vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmpir ref_rep refi spr vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmnir ref_rep refi snr vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xmnsr snr vbnr vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* output buffer
* first stage the size of the PFD gate on fb, second stage for about 15 fF
xmnob ob n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpob ob n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnout out ob vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpout out ob vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
Cw_ob ob vss 1f

* dummy loads
* NAND2 gates like the PFD input, so n3 and n5 load the ring as fb and tap do, and
* minimum inverters on n1, n3 and n5 like the select window's input on fb. Those on n1
* and n3 also feed the park gate.
* The replica's first output (refi) gets n3's NAND2 and inverter, and ref_rep the
* divider's input that fb carries.
xmnd3a dm3 n3 dx3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd3b dx3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd3a dm3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpd3b dm3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnd5a dm5 n5 dx5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd5b dx5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd5a dm5 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpd5b dm5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmndw1 dw1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdw1 dw1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndw3 dw3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdw3 dw3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndw5 dw5 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdw5 dw5 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndqa dmq refi dxq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndqb dxq vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdqa dmq refi vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpdqb dmq vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmndwq dwq refi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdwq dwq refi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndwl dwl refi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the select latch's input on n3
xmpdwl dwl refi vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the select latch's input on n3
xmndwd dwd ref_rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the divider's input on fb, outside the block
xmpdwd dwd ref_rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the divider's input on fb, outside the block

* ring wires
* fb, tap and ref_rep carry 3 fF more outside the block, so the inner nodes get it here
Cw_n1 n1 vss 5f
Cw_tap tap vss 2f
Cw_n3 n3 vss 5f
Cw_fb fb vss 2f
Cw_n5 n5 vss 5f
Cw_refi refi vss 5f
Cw_ref_rep ref_rep vss 2f
.ends tc_ring
