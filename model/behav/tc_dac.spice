* treeclock DAC and rail comparators, ideal
.subckt tc_dac vdd vss ibias en c0 c1 c2 c3 drive vint vrep clk rail_hi rail_lo

* terminate the bias
Rbias vdd ibias 70k

* pick the tap, 0.22 vdd to 0.78 vdd in 15 steps
Btap tap vss V = v(vdd, vss) * (0.22 + 0.56 / 15 * (
+ 0.5 * (1 + tanh((v(c0, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ + 1.0 * (1 + tanh((v(c1, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ + 2.0 * (1 + tanh((v(c2, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ + 4.0 * (1 + tanh((v(c3, vss) - 0.5 * v(vdd, vss)) / 0.05))))

* drive vint through 4 kOhm while drive and en are high
Bswitch vss vint I = (v(tap) - v(vint)) / 4k
+ * 0.5 * (1 + tanh((v(drive, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ * 0.5 * (1 + tanh((v(en, vss) - 0.5 * v(vdd, vss)) / 0.05))

* compare vint with the end taps on every clk edge
Bhigh over vss V = v(vint, vss) - 0.78 * v(vdd, vss)
Blow under vss V = 0.22 * v(vdd, vss) - v(vint, vss)
Acompare [over under] [over_d under_d] dac_compare
Aclk [clk] [clk_d] dac_clock
Ahigh over_d clk_d NULL NULL high_q NULL dac_flop
Alow under_d clk_d NULL NULL low_q NULL dac_flop
Aout [high_q low_q] [rail_hi rail_lo] dac_out
.model dac_compare adc_bridge (in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
.model dac_clock adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model dac_flop d_dff (clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)
.model dac_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends tc_dac
