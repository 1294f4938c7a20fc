* treeclock bias, ideal sinks
.subckt tc_bias vdd vss ibias_cp ibias_amp ibias_ring ibias_dac

* sink 10 uA from every pin, letting go below 0.1 V
Bcp ibias_cp vss I = 10u * tanh(max(v(ibias_cp, vss), 0) / 0.1)
Bamp ibias_amp vss I = 10u * tanh(max(v(ibias_amp, vss), 0) / 0.1)
Bring ibias_ring vss I = 10u * tanh(max(v(ibias_ring, vss), 0) / 0.1)
Bdac ibias_dac vss I = 10u * tanh(max(v(ibias_dac, vss), 0) / 0.1)
.ends tc_bias
