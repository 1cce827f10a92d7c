// ldo: behavioural model of ldo_analog

`include "constants.vams"
`include "disciplines.vams"

// PD is the pass device's drain, tied to VOUT in use; a loop probe goes between them, as on the transistors.
module ldo(VIN, VSS, VOUT, VREF, BIAS_EN, PRE, QFG_HOLD, PD);
    inout VIN, VSS, VOUT, VREF, BIAS_EN, PRE, QFG_HOLD, PD;
    electrical VIN, VSS, VOUT, VREF, BIAS_EN, PRE, QFG_HOLD, PD;
    electrical vg, x2, qf, qr, qf_pr, qr_pr, boost, pair1, pair, b1, b2, b3;

    // divider
    parameter real r_div = 133e3 from (0:inf);
    parameter real k_div = 0.2963 from (0:1);

    // input pair and output node
    parameter real i_tail = 7e-6 from (0:inf);
    parameter real gm = 1e-4 from (0:inf);
    parameter real v_os = 0;
    parameter real r_out = 1e9 from (0:inf);
    parameter real c_out = 0.2e-12 from [0:inf);
    parameter real f_pair = 30e6 from (0:inf);
    parameter real vg_top = 0.1;
    parameter real vg_bottom = 0.3;
    parameter real v_knee = 0.02 from (0:inf);

    // Ahuja path: Cc from VOUT into X2, the VG-side cascode's source
    parameter real c_c = 2.3e-12 from [0:inf);
    parameter real c_x2 = 0.3e-12 from (0:inf);
    parameter real i_cas = 6e-6 from (0:inf);
    parameter real g_cas = 1.5e-4 from (0:inf);

    // Miller capacitor from VG to VOUT
    parameter real c_m = 0.8e-12 from [0:inf);

    // pass device
    parameter real p_is = 1e-3 from (0:inf);
    parameter real p_vth = 0.5;
    parameter real p_n = 1.3 from (0:inf);
    parameter real p_theta = 0 from [0:inf);
    parameter real p_lambda = 0 from [0:inf);
    parameter real p_eta = 0;
    parameter real p_voff = -1;
    parameter real p_soff = 0.1 from (0:inf);
    parameter real p_cgs_off = 0.5e-12 from [0:inf);
    parameter real p_cgd_off = 0.1e-12 from [0:inf);
    parameter real p_cch = 1e-12 from [0:inf);
    parameter real p_xd = 0.3 from [0:1];
    parameter real p_vcg = 0.8;
    parameter real p_vc = 0.05 from (0:inf);

    // QFG detectors: coupling, pseudo-resistors, detector currents, mirrors, hold
    parameter integer qfg = 1 from [0:1];
    parameter real c_q = 0.37e-12 from [0:inf);
    parameter real c_qf = 0.3e-12 from (0:inf);
    parameter real c_qr = 0.3e-12 from (0:inf);
    parameter real i_prf = 50e-9 from (0:inf);
    parameter real i_prr = 400e-9 from (0:inf);
    parameter real r_prf = 1e5 from (0:inf);
    parameter real r_prr = 1e5 from (0:inf);
    parameter real f_is = 1e-7 from (0:inf);
    parameter real f_v0 = 0 ;
    parameter real f_n = 1.5 from (0:inf);
    parameter real r_is = 1e-7 from (0:inf);
    parameter real r_v0 = 0;
    parameter real r_n = 1.5 from (0:inf);
    parameter real k_tail = 1 from [0:inf);
    parameter real f_mirror = 10e6 from (0:inf);
    parameter real g_hold = 1e-4 from (0:inf);

    // bias start-up and the pull-up
    parameter real t_bias = 0.1e-6 from (0:inf);
    parameter real g_pu = 3e-4 from (0:inf);

    // logic inputs, at VIN / 2
    parameter real v_logic = 0.05 from (0:inf);

    real vin, vout, fb, vd, en, pre, hold, b, ut;
    real vsg, vsd, vp, i_pass, q_ch;
    real i_fd, i_fd0, i_rd, i_rd0, i_boost, i_fd_late;
    electrical fall;
    real i_pair, i_ah, i_net, up, down, top, bottom, vg_mid;

    // EKV interpolation: ln(1 + e^(x/2))^2
    analog function real ekv;
        input x;
        real x;
        begin
            if (x > 80)
                ekv = x * x / 4;
            else
                ekv = pow(ln(1 + exp(x / 2)), 2);
        end
    endfunction

    analog begin
        ut = $vt;
        vin = V(VIN, VSS);
        vout = V(VOUT, VSS);
        en = 0.5 * (1 + tanh((V(BIAS_EN, VSS) - vin / 2) / v_logic));
        pre = 0.5 * (1 + tanh((V(PRE, VSS) - vin / 2) / v_logic));
        hold = 0.5 * (1 + tanh((V(QFG_HOLD, VSS) - vin / 2) / v_logic));

        // bias start-up: three equal lags on BIAS_EN
        I(b1) <+ V(b1) - en + ddt(t_bias * V(b1));
        I(b2) <+ V(b2) - V(b1) + ddt(t_bias * V(b2));
        I(b3) <+ V(b3) - V(b2) + ddt(t_bias * V(b3));
        b = max(V(b3), 0);

        // divider
        I(VOUT, VSS) <+ vout / r_div;
        fb = k_div * vout;

        // detector gates, as deviations from their bias; each pseudo-resistor is a source-limited MOS behind a resistance
        I(VOUT, qf) <+ qfg * ddt(c_q * V(VOUT, qf));
        I(VSS, qf) <+ (1 - qfg) * ddt(c_q * V(VSS, qf));
        I(qf, VSS) <+ ddt(c_qf * V(qf, VSS));
        I(qf, qf_pr) <+ V(qf, qf_pr) / r_prf;
        I(qf_pr, VSS) <+ b * i_prf * (limexp(V(qf_pr, VSS) / ut) - 1) + 1e-12 * V(qf_pr, VSS);
        I(qf, VSS) <+ hold * g_hold * V(qf, VSS);
        I(VOUT, qr) <+ qfg * ddt(c_q * V(VOUT, qr));
        I(VSS, qr) <+ (1 - qfg) * ddt(c_q * V(VSS, qr));
        I(qr, VSS) <+ ddt(c_qr * V(qr, VSS));
        I(qr, qr_pr) <+ V(qr, qr_pr) / r_prr;
        I(qr_pr, VSS) <+ b * i_prr * (1 - limexp(-V(qr_pr, VSS) / ut)) + 1e-12 * V(qr_pr, VSS);
        I(qr, VSS) <+ hold * g_hold * V(qr, VSS);

        // pull-up at Y2 (into VG) and pull-down at X2 above their idle currents, one mirror pole behind
        i_fd0 = f_is * ekv(f_v0 / (f_n * ut));
        i_fd = f_is * ekv((f_v0 - V(qf, VSS)) / (f_n * ut)) - i_fd0;
        i_rd0 = r_is * ekv(r_v0 / (r_n * ut));
        i_rd = r_is * ekv((r_v0 + V(qr, VSS)) / (r_n * ut)) - i_rd0;
        i_boost = b * i_rd;
        I(boost, VSS) <+ V(boost, VSS) * 1e-5 - i_boost;
        I(boost, VSS) <+ ddt(1e-5 / (`M_TWO_PI * f_mirror) * V(boost, VSS));
        I(fall, VSS) <+ V(fall, VSS) * 1e-5 - i_fd;
        I(fall, VSS) <+ ddt(1e-5 / (`M_TWO_PI * f_mirror) * V(fall, VSS));
        i_fd_late = V(fall, VSS) * 1e-5;

        // input pair, its tail boosted by the fall detector, two equal poles behind
        vd = fb - V(VREF, VSS) - v_os;
        i_pair = b * (i_tail + k_tail * i_fd) * tanh(vd * gm / i_tail);
        I(pair1, VSS) <+ V(pair1, VSS) * 1e-5 - i_pair;
        I(pair1, VSS) <+ ddt(1e-5 / (`M_TWO_PI * f_pair) * V(pair1, VSS));
        I(pair, VSS) <+ V(pair, VSS) - V(pair1, VSS);
        I(pair, VSS) <+ ddt(1 / (`M_TWO_PI * f_pair) * V(pair, VSS));

        // Ahuja path: the cascode's current above its standing i_cas follows X2 down exponentially
        I(VOUT, x2) <+ ddt(c_c * V(VOUT, x2));
        I(x2, VSS) <+ ddt(c_x2 * V(x2, VSS)) + 1e-9 * V(x2, VSS);
        i_ah = b * i_cas * (1 - limexp(-V(x2, VSS) * g_cas / i_cas));
        I(x2, VSS) <+ i_ah + b * i_fd_late;

        // output node VG between the amplifier's limits
        vg_mid = (vin - vg_top + vg_bottom) / 2;
        i_net = V(pair, VSS) * 1e-5 + i_ah + V(boost, VSS) * 1e-5 - b * (V(vg, VSS) - vg_mid) / r_out;
        top = 0.5 * (1 + tanh((vin - vg_top - V(vg, VSS)) / v_knee));
        // the sinks stop at VSS: no pull-down is left at VG = 0, half of it at vg_bottom
        bottom = 1 - exp(-0.005 * ln(1 + limexp(V(vg, VSS) / 0.005)) * ln(2) / vg_bottom);
        up = 0.5 * (i_net + sqrt(i_net * i_net + 1e-18));
        down = i_net - up;
        I(VIN, vg) <+ up * top;
        I(vg, VSS) <+ -down * bottom;
        I(VIN, vg) <+ ddt(c_out * V(VIN, vg));
        I(VIN, vg) <+ (pre * g_pu + 1e-12) * V(VIN, vg);
        I(VOUT, vg) <+ ddt(c_m * V(VOUT, vg));

        // pass device: EKV current with mobility, length and drain terms and a deep-off roll-off; the channel's
        // charge is shared between source (VIN) and drain (PD)
        vsg = V(VIN, vg);
        vsd = V(VIN, PD);
        vp = (vsg - p_vth + p_eta * vsd) / p_n;
        i_pass = p_is * (ekv(vp / ut) - ekv((vp - vsd) / ut)) * (1 + p_lambda * sqrt(vsd * vsd + 1e-4))
            / (1 + p_theta * ut * ln(1 + limexp(vp / ut))) / (1 + limexp((p_voff - vsg) / p_soff));
        I(VIN, PD) <+ i_pass;
        q_ch = p_cch * p_vc * ln(1 + limexp((vsg - p_vcg) / p_vc));
        I(VIN, vg) <+ ddt(p_cgs_off * vsg + (1 - p_xd) * q_ch);
        I(PD, vg) <+ ddt(p_cgd_off * V(PD, vg) + p_xd * q_ch);
    end
endmodule
