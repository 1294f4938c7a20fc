// treeclock ring phase model

`include "constants.vams"
`include "disciplines.vams"

module tc_ring_va(vdd, vss, vctrl, band0, band1, ref, mux_sel, fb, tap, out, icp_ref, ibias);
    inout vdd, vss, vctrl, band0, band1, ref, mux_sel, fb, tap, out, icp_ref, ibias;
    electrical vdd, vss, vctrl, band0, band1, ref, mux_sel, fb, tap, out, icp_ref, ibias;
    electrical phase, pending, ref_lag;

    // band curves: ln f = ln f_bK + c1 x + c2 x^2 + c3 x^3, x = vctrl - v_low
    parameter real v_low = 0.4;
    parameter real v_high = 1.4 from (v_low:inf);
    parameter real f_b0 = 300e6 from (0:inf);
    parameter real f_b1 = 426e6 from (0:inf);
    parameter real f_b2 = 605e6 from (0:inf);
    parameter real f_b3 = 859e6 from (0:inf);
    parameter real c1_b0 = 0.6;
    parameter real c1_b1 = 0.6;
    parameter real c1_b2 = 0.6;
    parameter real c1_b3 = 0.6;
    parameter real c2_b0 = -0.135;
    parameter real c2_b1 = -0.135;
    parameter real c2_b2 = -0.135;
    parameter real c2_b3 = -0.135;
    parameter real c3_b0 = 0.0;
    parameter real c3_b1 = 0.0;
    parameter real c3_b2 = 0.0;
    parameter real c3_b3 = 0.0;

    // V-to-I and pump reference
    parameter real i_fixed = 10e-6;
    parameter real r_deg = 40e3 from (0:inf);
    parameter real alpha = 0.67 from [0:inf);
    parameter real r_bias = 70e3 from (0:inf);

    // outputs and injection
    parameter real sharpness = 6.0 from (0:inf);
    parameter real tap_lead = 0.2;
    parameter real out_lag = 0.15;
    parameter real r_out = 100.0 from (0:inf);
    parameter real k_inj = 8.0 from [1:inf);
    parameter real tau_ref = 20e-12 from (0:inf);
    parameter real catch_rate = 128.0 from (0:inf);
    parameter real v_logic = 0.05 from (0:inf);

    real supply, x_span, b0, b1, select;
    real lnf0, lnf1, lnf2, lnf3, freq;
    real ref_level, ref_rate, ref_rise, let_go, e1_kinj, correction, window, phase_fb;
    real v_pos, i_vtoi;

    // log frequency with linear extension past the fitted range
    analog function real band_lnf;
        input x, span, lnf_low, c1, c2, c3;
        real x, span, lnf_low, c1, c2, c3;
        begin
            if (x < 0.0)
                band_lnf = lnf_low + c1 * x;
            else if (x > span)
                band_lnf = lnf_low + c1 * span + c2 * span * span + c3 * span * span * span
                    + (c1 + 2.0 * c2 * span + 3.0 * c3 * span * span) * (x - span);
            else
                band_lnf = lnf_low + c1 * x + c2 * x * x + c3 * x * x * x;
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        e1_kinj = exp(-k_inj) / (k_inj + 1.0);
        x_span = v_high - v_low;

        // blend the four band curves
        b0 = 0.5 * (1.0 + tanh((V(band0, vss) - 0.5 * supply) / v_logic));
        b1 = 0.5 * (1.0 + tanh((V(band1, vss) - 0.5 * supply) / v_logic));
        lnf0 = band_lnf(V(vctrl, vss) - v_low, x_span, ln(f_b0), c1_b0, c2_b0, c3_b0);
        lnf1 = band_lnf(V(vctrl, vss) - v_low, x_span, ln(f_b1), c1_b1, c2_b1, c3_b1);
        lnf2 = band_lnf(V(vctrl, vss) - v_low, x_span, ln(f_b2), c1_b2, c2_b2, c3_b2);
        lnf3 = band_lnf(V(vctrl, vss) - v_low, x_span, ln(f_b3), c1_b3, c2_b3, c3_b3);
        freq = exp((1.0 - b0) * (1.0 - b1) * lnf0 + b0 * (1.0 - b1) * lnf1
            + (1.0 - b0) * b1 * lnf2 + b0 * b1 * lnf3);

        // turn each rising ref crossing into a pulse of unit area
        ref_level = 0.5 * (1.0 + tanh((V(ref, vss) - 0.5 * supply) / v_logic));
        I(ref_lag) <+ 1e-15 * ddt(V(ref_lag)) + 1e-15 * (V(ref_lag) - ref_level) / tau_ref;
        ref_rate = (ref_level - V(ref_lag)) / tau_ref;
        ref_rise = 0.5 * (ref_rate + sqrt(ref_rate * ref_rate + 1e16)) - 0.5e8;

        // pull the phase onto the ref crossing while mux_sel is high
        // The pull lets go about 2.66 tau_ref after the crossing, so its target leads by that much.
        let_go = tau_ref * (0.5772156649 + ln(k_inj) + e1_kinj);
        select = 0.5 * (1.0 + tanh((V(mux_sel, vss) - 0.5 * supply) / v_logic));
        correction = -k_inj * select * ref_rise * sin(`M_TWO_PI * (V(phase) - freq * let_go)) / `M_TWO_PI;

        // hold back the correction at fb until its next high plateau
        // fb is taken before the mux, so its own edge at the injection must not move.
        window = pow(0.5 * (1.0 + sin(`M_TWO_PI * V(phase))), 80.0);

        // integrate the phase in cycles
        // Keep ddt outside the branch. Inside it, OpenVAF builds an implicit equation that diverges.
        // The phase has no operating point, so both states are held at zero until the transient starts.
        I(phase) <+ 1e-12 * ddt(V(phase));
        I(pending) <+ 1e-12 * ddt(V(pending));
        if (analysis("static") || $abstime <= 0.0) begin
            I(phase) <+ 1e-12 * V(phase);
            I(pending) <+ 1e-12 * V(pending);
        end else begin
            I(phase) <+ -1e-12 * (freq + correction);
            I(pending) <+ 1e-12 * (correction + catch_rate * freq * window * V(pending));
        end

        // drive the outputs
        phase_fb = V(phase) + V(pending);
        I(fb, vss) <+ (V(fb, vss) - 0.5 * supply * (1.0 + tanh(sharpness * sin(`M_TWO_PI * phase_fb)))) / r_out;
        I(tap, vss) <+ (V(tap, vss) - 0.5 * supply * (1.0 + tanh(sharpness * sin(`M_TWO_PI * (V(phase) + tap_lead))))) / r_out;
        I(out, vss) <+ (V(out, vss) - 0.5 * supply * (1.0 + tanh(sharpness * sin(`M_TWO_PI * (V(phase) - out_lag))))) / r_out;

        // sink the pump reference, load the bias pin
        v_pos = 0.5 * (V(vctrl, vss) + sqrt(V(vctrl, vss) * V(vctrl, vss) + 1e-4));
        i_vtoi = i_fixed + v_pos / r_deg;
        I(icp_ref, vss) <+ alpha * i_vtoi * tanh(V(icp_ref, vss) / 0.1);
        I(vdd, ibias) <+ V(vdd, ibias) / r_bias;
    end
endmodule
