// NEEDA behavioural model

`include "constants.vams"
`include "disciplines.vams"

// smooth step of a count, through 1/2 half a count ahead of it
`define STEP(x) (0.5 * (1 + tanh(((x) + 0.5) / 0.05)))

// The RF path as a unilateral two-port, and the level mode's search. TEST's readings on ATEST are
// left out: ATEST is undriven, and TEST high only keeps the search off.
module needa(rf_in, rf_out, pd, g1, g0, test, vtune, atest, alc, clk, lvl, vdd, vss);
    inout rf_in, rf_out, pd, g1, g0, test, vtune, atest, alc, clk, lvl, vdd, vss;
    electrical rf_in, rf_out, pd, g1, g0, test, vtune, atest, alc, clk, lvl, vdd, vss;
    electrical x_ap, x_lp, x_bp, x_timer, x_wake;
    electrical x_sq, x_slope, x_arm, x_count, x_next, x_floor, x_cmp1, x_cmp0;

    // port admittances (output per code)
    (*type="instance"*) parameter real r_in = 50 from (0:inf);
    (*type="instance"*) parameter real c_in = 0 from [0:1e-9];
    (*type="instance"*) parameter real r_out0 = 50 from (0:inf);
    (*type="instance"*) parameter real r_out1 = 50 from (0:inf);
    (*type="instance"*) parameter real r_out2 = 50 from (0:inf);
    (*type="instance"*) parameter real r_out3 = 50 from (0:inf);
    (*type="instance"*) parameter real c_out0 = 0 from [0:1e-9];
    (*type="instance"*) parameter real c_out1 = 0 from [0:1e-9];
    (*type="instance"*) parameter real c_out2 = 0 from [0:1e-9];
    (*type="instance"*) parameter real c_out3 = 0 from [0:1e-9];

    // transadmittance Y21 at f0 per code: magnitude (S) and phase (deg)
    (*type="instance"*) parameter real f0 = 2.45e9 from (0:inf);
    (*type="instance"*) parameter real y21_mag0 = 0 from [0:inf);
    (*type="instance"*) parameter real y21_mag1 = 0 from [0:inf);
    (*type="instance"*) parameter real y21_mag2 = 0 from [0:inf);
    (*type="instance"*) parameter real y21_mag3 = 0 from [0:inf);
    (*type="instance"*) parameter real y21_ph0 = 0;
    (*type="instance"*) parameter real y21_ph1 = 0;
    (*type="instance"*) parameter real y21_ph2 = 0;
    (*type="instance"*) parameter real y21_ph3 = 0;

    // band shape: band-pass resonance and Q, all-pass time constant
    (*type="instance"*) parameter real f_res = 2.45e9 from (0:inf);
    (*type="instance"*) parameter real q_res = 1 from (0:inf);
    (*type="instance"*) parameter real tau_ap = 1e-12 from (0:inf);

    // VTUNE: gain (dB) and phase (deg) against u = V(vtune)/V(vdd) - 0.5
    (*type="instance"*) parameter real vt_db1 = 0;
    (*type="instance"*) parameter real vt_db2 = 0;
    (*type="instance"*) parameter real vt_ph1 = 0;
    (*type="instance"*) parameter real vt_ph2 = 0;

    // compression, wake-up, supply
    (*type="instance"*) parameter real i_sat = 1 from (0:inf);
    (*type="instance"*) parameter real tau_wake = 10e-9 from (0:inf);
    (*type="instance"*) parameter real t_delay = 1e-12 from (0:inf);
    (*type="instance"*) parameter real idd0 = 0 from [0:inf);
    (*type="instance"*) parameter real idd1 = 0 from [0:inf);
    (*type="instance"*) parameter real idd2 = 0 from [0:inf);
    (*type="instance"*) parameter real idd3 = 0 from [0:inf);
    (*type="instance"*) parameter real idd_pd = 0 from [0:inf);

    // detector: read-out's rise k_d A^2 for an output tone of peak A, limited at rail, 30 ns low-pass
    (*type="instance"*) parameter real k_d = 1 from (0:inf);
    (*type="instance"*) parameter real rail = 1 from (0:inf);
    (*type="instance"*) parameter real knee = 20 from [1:inf);
    (*type="instance"*) parameter real tau_det = 30e-9 from (0:inf);

    // comparator: floor for the no-carrier check, residual offset, width of its decision
    (*type="instance"*) parameter real v_floor = 3e-3 from [0:inf);
    (*type="instance"*) parameter real v_os = 0;
    (*type="instance"*) parameter real v_dec = 0.1e-3 from (0:inf);

    // search: CLK counts of the synchroniser, the auto-zero, the first settle and the G0 step
    (*type="instance"*) parameter integer n_sync = 2 from [0:inf);
    (*type="instance"*) parameter integer n_az = 8 from [1:inf);
    (*type="instance"*) parameter integer n_first = 3 from [1:inf);
    (*type="instance"*) parameter integer n_step = 5 from [1:inf);

    // logic inputs: threshold at V(vdd)/2, width of the smooth step
    (*type="instance"*) parameter real v_logic = 0.05 from (0:inf);

    // state scale: each state equation is a current of g_state per volt
    localparam real g_state = 1e-3;

    // counter and sample states: tracking time, and a leak that holds them for about 0.3 s
    localparam real tau_track = 0.3e-9;
    localparam real leak = 1e-9;

    real v_in, v_out, v_dd, b1, b0, w0, w1, w2, w3, en;
    real omega0, tau_res, x, bp_mag, bp_ph, h_ph;
    real c_re0, c_re1, c_re2, c_re3, c_im0, c_im1, c_im2, c_im3;
    real u, m_mag, m_ph, s_re, s_im, a, b;
    real r_out, c_out, idd, i_lin, gate;
    real b1_pin, b0_pin, clk_on, alc_on, level, armed, go, idle, n, half;
    real k_tap, k_floor, k_g1, k_set, k_g0, k_end;
    real u_tap, u_floor, u_set, u_end, carrier, d1, d0, ok, tap, y, rise;

    analog begin
        v_in = V(rf_in, vss);
        v_out = V(rf_out, vss);
        v_dd = V(vdd, vss);

        // logic inputs
        b1_pin = 0.5 * (1 + tanh((V(g1, vss) - 0.5 * v_dd) / v_logic));
        b0_pin = 0.5 * (1 + tanh((V(g0, vss) - 0.5 * v_dd) / v_logic));
        en = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * v_dd) / v_logic));
        clk_on = 0.5 * (1 + tanh((V(clk, vss) - 0.5 * v_dd) / v_logic));

        // level mode: ALC high with PD and TEST low
        alc_on = 0.5 * (1 + tanh((V(alc, vss) - 0.5 * v_dd) / v_logic));
        level = en * 0.5 * (1 - tanh((V(test, vss) - 0.5 * v_dd) / v_logic)) * alc_on;

        // arming: set while ALC is low, cleared by PD or TEST while ALC is high, held otherwise.
        // A search runs only after an ALC rise seen with PD and TEST low; a PD or TEST release
        // with ALC already high leaves the level mode at code 0 until ALC falls
        I(x_arm) <+ g_state * (tau_track * ddt(V(x_arm)) - (1 - alc_on) * (1 - V(x_arm))
                    + (alc_on - level) * V(x_arm) + leak * V(x_arm));
        armed = 0.5 * (1 + tanh((V(x_arm) - 0.5) / 0.05));
        go = level * armed;
        idle = level * (1 - armed);

        // CLK count n since the search began: the next count takes n + 1 while CLK is low, n
        // takes it while CLK is high, so n steps at each rising edge and stops at k_end. The
        // half count n + next is 2n in CLK's high half and 2n + 1 in its low half
        n = V(x_count);
        half = n + V(x_next);
        k_tap = n_sync + n_az;
        k_floor = k_tap + n_first;
        k_g1 = k_floor + 1;
        k_set = k_g1 + 1;
        k_g0 = k_set + n_step;
        k_end = k_g0 + 1;
        I(x_next) <+ g_state * (tau_track * ddt(V(x_next))
                     - go * (1 - clk_on) * (n + 1 - `STEP(n - k_end) - V(x_next))
                     + (1 - go) * V(x_next) + leak * V(x_next));
        I(x_count) <+ g_state * (tau_track * ddt(V(x_count))
                      - go * clk_on * (V(x_next) - n) + (1 - go) * n + leak * n);

        // phases: tap at code 2 from k_tap, G1 decided at k_set, G0 decided and detector off at k_end
        u_tap = go * `STEP(n - k_tap);
        u_floor = `STEP(n - k_g1);
        u_set = `STEP(n - k_set);
        u_end = `STEP(n - k_end);

        // comparator: each sample tracks until its strobe, CLK's falling edge in its count, and
        // holds after it; the code takes the decision at the next rising edge, half a clock later
        carrier = 0.5 * (1 + tanh(V(x_floor) / v_dec));
        d1 = 0.5 * (1 + tanh(V(x_cmp1) / v_dec));
        d0 = 0.5 * (1 + tanh(V(x_cmp0) / v_dec));

        // code: pins outside the level mode; code 2, then G1 kept if its rise is at most LVL, then
        // G0 likewise; no carrier at code 2, or no search since ALC rose, gives code 0
        ok = 1 - u_floor * (1 - carrier);
        b1 = (1 - idle) * ((1 - u_tap) * b1_pin + u_tap * ok * (1 - u_set * d1));
        b0 = (1 - idle) * ((1 - u_tap) * b0_pin + u_tap * ok * u_set * (1 - u_end * d0));
        w0 = (1 - b1) * (1 - b0);
        w1 = (1 - b1) * b0;
        w2 = b1 * (1 - b0);
        w3 = b1 * b0;

        // response of the band shape at f0
        omega0 = 2 * `M_PI * f0;
        tau_res = 1 / (2 * `M_PI * f_res);
        x = omega0 * tau_res;
        bp_mag = (x / q_res) / sqrt(pow(1 - x * x, 2) + pow(x / q_res, 2));
        bp_ph = `M_PI / 2 - atan2(x / q_res, 1 - x * x);
        h_ph = bp_ph - 2 * atan(omega0 * tau_ap);

        // coefficient a + jb = Y21(f0) / (AP BP)(j w0) per code
        c_re0 = y21_mag0 / bp_mag * cos(y21_ph0 * `M_PI / 180 - h_ph);
        c_im0 = y21_mag0 / bp_mag * sin(y21_ph0 * `M_PI / 180 - h_ph);
        c_re1 = y21_mag1 / bp_mag * cos(y21_ph1 * `M_PI / 180 - h_ph);
        c_im1 = y21_mag1 / bp_mag * sin(y21_ph1 * `M_PI / 180 - h_ph);
        c_re2 = y21_mag2 / bp_mag * cos(y21_ph2 * `M_PI / 180 - h_ph);
        c_im2 = y21_mag2 / bp_mag * sin(y21_ph2 * `M_PI / 180 - h_ph);
        c_re3 = y21_mag3 / bp_mag * cos(y21_ph3 * `M_PI / 180 - h_ph);
        c_im3 = y21_mag3 / bp_mag * sin(y21_ph3 * `M_PI / 180 - h_ph);

        // VTUNE multiplier M(u) = 10^(dB(u)/20) exp(j ph(u))
        u = V(vtune, vss) / max(v_dd, 0.1) - 0.5;
        m_mag = pow(10, (vt_db1 * u + vt_db2 * u * u) / 20);
        m_ph = (vt_ph1 * u + vt_ph2 * u * u) * `M_PI / 180;

        // blended coefficient a + jb = M(u) sum(w_k c_k)
        s_re = w0 * c_re0 + w1 * c_re1 + w2 * c_re2 + w3 * c_re3;
        s_im = w0 * c_im0 + w1 * c_im1 + w2 * c_im2 + w3 * c_im3;
        a = m_mag * (s_re * cos(m_ph) - s_im * sin(m_ph));
        b = m_mag * (s_re * sin(m_ph) + s_im * cos(m_ph));

        // all-pass: tau_ap dx/dt = v_in - x, output 2x - v_in
        I(x_ap) <+ g_state * (tau_ap * ddt(V(x_ap)) - (v_in - V(x_ap)));

        // band-pass: tau dlp/dt = bp, tau dbp/dt = (v_ap - bp)/Q - lp
        I(x_lp) <+ g_state * (tau_res * ddt(V(x_lp)) - V(x_bp));
        I(x_bp) <+ g_state * (tau_res * ddt(V(x_bp))
                   - ((2 * V(x_ap) - v_in - V(x_bp)) / q_res - V(x_lp)));

        // wake-up timer: rises 2(1 - exp(-t ln2/t_delay)), through 1 at t_delay; PD resets it
        I(x_timer) <+ g_state * (t_delay / `M_LN2 * ddt(V(x_timer))
                     - (en * (2 - V(x_timer)) - (1 - en) * 10 * V(x_timer)));
        gate = 0.5 * (1 + tanh((V(x_timer) - 1) / 0.02));

        // wake-up envelope: one lag behind the timer's gate
        I(x_wake) <+ g_state * (tau_wake * ddt(V(x_wake)) - (gate - V(x_wake)));

        // output current: i_lin = wake (a + b s/w0) BP AP v_in, soft limit I_sat tanh(i_lin/I_sat)
        i_lin = V(x_wake) * (a * V(x_bp)
                + b / x * ((2 * V(x_ap) - v_in - V(x_bp)) / q_res - V(x_lp)));
        r_out = w0 * r_out0 + w1 * r_out1 + w2 * r_out2 + w3 * r_out3;
        c_out = w0 * c_out0 + w1 * c_out1 + w2 * c_out2 + w3 * c_out3;
        I(rf_out, vss) <+ i_sat * tanh(i_lin / i_sat) + v_out / r_out + ddt(c_out * v_out);

        // input admittance; power-down leaves both port admittances as they are active
        I(rf_in, vss) <+ v_in / r_in + c_in * ddt(v_in);

        // detector on the output tap: A^2 = v^2 + (dv/dt / w0)^2 of RF_OUT's tone, through a 30 ns
        // low-pass. The square's own ripple at 2 f0 would be averaged 8% low at 20 ps steps
        I(x_slope) <+ g_state * (V(x_slope) - ddt(v_out) / omega0);
        tap = u_tap * ok * (1 - u_end);
        I(x_sq) <+ g_state * (tau_det * ddt(V(x_sq))
                   - (tap * (v_out * v_out + V(x_slope) * V(x_slope)) - V(x_sq)));

        // read-out's rise over its auto-zeroed value: k_d A^2, limited softly at rail
        y = max(k_d * V(x_sq), 0);
        rise = y / pow(1 + pow(y / rail, knee), 1 / knee);

        // samples of the rise against the floor, and against LVL for G1 and for G0
        I(x_floor) <+ g_state * (tau_track * ddt(V(x_floor))
                      - (1 - go * `STEP(half - 2 * k_floor - 1)) * (rise - v_floor - V(x_floor)) + leak * V(x_floor));
        I(x_cmp1) <+ g_state * (tau_track * ddt(V(x_cmp1))
                     - (1 - go * `STEP(half - 2 * k_g1 - 1)) * (rise - V(lvl, vss) - v_os - V(x_cmp1))
                     + leak * V(x_cmp1));
        I(x_cmp0) <+ g_state * (tau_track * ddt(V(x_cmp0))
                     - (1 - go * `STEP(half - 2 * k_g0 - 1)) * (rise - V(lvl, vss) - v_os - V(x_cmp0))
                     + leak * V(x_cmp0));

        // supply current
        idd = w0 * idd0 + w1 * idd1 + w2 * idd2 + w3 * idd3;
        I(vdd, vss) <+ V(x_wake) * idd + (1 - V(x_wake)) * idd_pd;
    end
endmodule
