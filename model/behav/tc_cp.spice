* treeclock charge pump, switched currents
.subckt tc_cp vdd vss up upb dn dnb ibias icp_ref vctrl vrep

* terminate the bias, sense the pump reference
Rbias vdd ibias 70k
Vref_sense vdd icp_ref 0

* source UP and sink DN at the icp_ref current, both fading near the rails
Bup vdd vctrl I = i(Vref_sense) * 0.5 * (1 + tanh((v(up, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ * tanh(max(v(vdd, vctrl), 0) / 0.1)
Bdn vctrl vss I = i(Vref_sense) * 0.5 * (1 + tanh((v(dn, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ * tanh(max(v(vctrl, vss), 0) / 0.1)

* copy vctrl onto vrep
Erep vrep_src vss vctrl vss 1
Rrep vrep_src vrep 1k
.ends tc_cp
