// tsense: PTAT minus CTAT current, nulled near 50 C, times ten into OUTP and OUTN.
// The defaults are the fit of the block runs of bench model at tt; the bench writes each
// corner's own fit on the .model card. The wake-up and floor defaults are bench transient's
// fits at tt, kept at every corner.

`include "constants.vams"
`include "disciplines.vams"

module tsense(VDD, VSS, EN, TRIM3, TRIM2, TRIM1, TRIM0, OUTP, OUTN);
    inout VDD, VSS, EN, TRIM3, TRIM2, TRIM1, TRIM0, OUTP, OUTN;
    electrical VDD, VSS, EN, TRIM3, TRIM2, TRIM1, TRIM0, OUTP, OUTN;

    // wake-up and supply floor state (see the analog block)
    electrical dead, wake, core, sag;

    // reference temperatures
    parameter real t_ref = 323.15 from (0:inf);             // K, 50 C, where the fit's polynomials are centred
    parameter real t_leak = 423.15 from (0:inf);            // K, 150 C, where the leakage currents are quoted

    // PTAT cell (core run)
    parameter real r_ptat = 28092.8 from (0:inf);           // Ohm, (kT/q) ln 8 over the cell's current at t_ref
    parameter real r_ptat_tc1 = 4.21733e-05;                // 1/K
    parameter real r_ptat_tc2 = 3.87019e-07;                // 1/K^2
    parameter real i_leak_ptat = 1.99722e-07 from [0:inf);  // A at t_leak, collector-substrate leakage of Q8 and Q1

    // CTAT diode and OTA (core run)
    parameter real vg0 = 0.977321 from (0:inf);             // V, VBE extrapolated to 0 K
    parameter real vbe0 = 0.593862 from (0:inf);            // V, diode VBE at t_ref
    parameter real eta = 3.34308;                           // curvature of VBE(T) with its PTAT bias
    parameter real vos0 = 0.000458577;                      // V, tap minus VBE at t_ref
    parameter real vos1 = 5.03036e-06;                      // V/K
    parameter real vos2 = 1.28984e-08;                      // V/K^2

    // R_CTAT below the selected tap (resistor runs)
    parameter real r_ctat = 288320 from (0:inf);            // Ohm, code 1000 at t_ref
    parameter real r_ctat_tc1 = 0.000183872;                // 1/K
    parameter real r_ctat_tc2 = 4.20412e-07;                // 1/K^2
    parameter real r_ctat_step = 0.00713213;                // relative change of R_CTAT for one code step
    parameter real i_leak_ctat = 1.83733e-07 from [0:inf);  // A at t_leak, leakage of the fifty QL devices on RTOP
    parameter real vg_leak = 1.08795 from (0:inf);          // V, activation of the collector-substrate leakage

    // bridge (bridge runs), each gain against a unit PMOS copy of the master
    parameter real gain_outp_ptat = 9.99996 from (0:inf);   // OUTP source, 10 I_P
    parameter real gain_outp_ctat = 10.0002 from (0:inf);   // OUTP sink, 10 I_C
    parameter real gain_outn_ctat = 9.99996 from (0:inf);   // OUTN source, 10 I_C
    parameter real gain_outn_ptat = 10.0002 from (0:inf);   // OUTN sink, 10 I_P
    parameter real g_outp = 1.00602e-09 from [0:inf);       // S, output conductance of OUTP
    parameter real g_outn = 1.00602e-09 from [0:inf);       // S, output conductance of OUTN
    parameter real v_out = 1.2;                             // V, output level at which the gains were taken

    // pins, not fitted: benches pulls and power at tt
    parameter real i_pull = 30e-9 from [0:inf);             // A, weak pulls of EN (down) and TRIM (1000), bench pulls
    parameter real v_pull = 0.1 from (0:inf);               // V, span over which a pull reaches its full current
    parameter real v_logic = 0.05 from (0:inf);             // V, width of the input thresholds at VDD/2
    parameter real i_dd_bias = 20e-6 from [0:inf);          // A, bench power's 61 uA at tt less the bridge's 41 uA

    // wake-up, bench transient at tt (fit_dead_us, fit_core_us, fit_kick_ua)
    parameter real t_dead = 0.578e-6 from (0:inf);          // s, EN to the first output current
    parameter real t_core = 0.593e-6 from (0:inf);          // s, each of the core's two lags
    parameter real i_kick = 182.8e-6;                       // A, start-up kick on I_diff, peak i_kick/e at t_dead + t_core
    parameter real t_off = 20e-9 from (0:inf);              // s, EN low or supply low to outputs off
    parameter real v_core = 1.1 from (0:inf);               // V, lowest VDD at which the core runs, 1 ms supply ramp at tt

    // output below the supply floor, bench transient at tt (fit_floor_*)
    parameter real v_out_floor = 2.609 from (0:inf);        // V, VDD under which the output departs
    parameter real g_out_floor = 23.8e-6 from [0:inf);      // A/V, growth of I_diff below v_out_floor
    parameter real v_out_knee = 16.9e-3 from (0:inf);       // V, softness of that knee
    parameter real t_out_build = 0.866e-6 from (0:inf);     // s, lag of the departure while it grows
    parameter real t_out_recover = 2.58e-6 from (0:inf);    // s, lag of the departure while it shrinks

    real temp, vt, dt, leak;
    real en_on, bit3, bit2, bit1, bit0, code;
    real r_ptat_t, r_ctat_t, i_ptat_ideal, i_p, vbe, v_tap, i_c;
    real vdd, core_on, started, tau_core, kick, departure;
    real depth, tau_sag;

    analog begin
        temp = $temperature;
        vt = `P_K * temp / `P_Q;
        dt = temp - t_ref;
        vdd = V(VDD, VSS);

        // inputs
        en_on = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / v_logic));
        bit3 = 0.5 * (1 + tanh((V(TRIM3, VSS) - vdd / 2) / v_logic));
        bit2 = 0.5 * (1 + tanh((V(TRIM2, VSS) - vdd / 2) / v_logic));
        bit1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - vdd / 2) / v_logic));
        bit0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - vdd / 2) / v_logic));
        code = 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;

        I(EN, VSS) <+ i_pull * tanh(V(EN, VSS) / v_pull);
        I(VDD, TRIM3) <+ i_pull * tanh(V(VDD, TRIM3) / v_pull);
        I(TRIM2, VSS) <+ i_pull * tanh(V(TRIM2, VSS) / v_pull);
        I(TRIM1, VSS) <+ i_pull * tanh(V(TRIM1, VSS) / v_pull);
        I(TRIM0, VSS) <+ i_pull * tanh(V(TRIM0, VSS) / v_pull);

        // collector-substrate leakage, relative to t_leak
        leak = pow(temp / t_leak, 3) * exp(vg_leak / (`P_K * t_leak / `P_Q) - vg_leak / vt);

        // PTAT cell
        r_ptat_t = r_ptat * (1 + r_ptat_tc1 * dt + r_ptat_tc2 * dt * dt);
        i_ptat_ideal = vt * ln(8) / r_ptat_t;
        i_p = i_ptat_ideal + i_leak_ptat * leak;

        // CTAT cell: the diode is biased by a copy of I_P, leakage included
        vbe = vg0 - (vg0 - vbe0) * temp / t_ref - eta * vt * ln(temp / t_ref) + vt * ln(i_p / i_ptat_ideal);
        v_tap = vbe + vos0 + vos1 * dt + vos2 * dt * dt;
        r_ctat_t = r_ctat * (1 + r_ctat_step * (code - 8)) * (1 + r_ctat_tc1 * dt + r_ctat_tc2 * dt * dt);
        i_c = v_tap / r_ctat_t + i_leak_ctat * leak;

        // dead time: a state that charges towards 4 while the core is enabled, passes 1 after
        // t_dead, and is emptied within t_off otherwise; charge and discharge are kept apart, so
        // that a partly met condition gives no head start
        core_on = en_on * 0.5 * (1 + tanh((vdd - v_core) / 0.02));
        I(dead) <+ t_dead * ddt(V(dead));
        I(dead) <+ -core_on * (4 - V(dead)) * ln(4.0 / 3.0);
        I(dead) <+ (1 - core_on) * V(dead) * t_dead / t_off;
        started = core_on * 0.5 * (1 + tanh((V(dead) - 1) / 0.01));

        // the core's currents follow two equal lags; the start-up kick is the difference of the two,
        // which peaks at i_kick/e one t_core after the dead time and is gone at rest
        tau_core = t_off + (t_core - t_off) * started;
        I(wake) <+ V(wake) - started;
        I(wake) <+ tau_core * ddt(V(wake));
        I(core) <+ V(core) - V(wake);
        I(core) <+ tau_core * ddt(V(core));
        kick = i_kick * (V(wake) - V(core));

        // output below the supply floor: a shift of I_diff that follows the supply's depth below
        // v_out_floor, faster as it grows than as it shrinks
        depth = (v_out_floor - vdd) / v_out_knee;
        depth = v_out_knee * (depth > 30 ? depth : ln(1 + exp(depth)));
        tau_sag = t_out_recover + (t_out_build - t_out_recover) * 0.5 * (1 + tanh((depth - V(sag)) / 1e-3));
        I(sag) <+ V(sag) - depth;
        I(sag) <+ tau_sag * ddt(V(sag));
        departure = g_out_floor * V(sag) * V(core);

        // bridge
        I(VDD, OUTP) <+ V(core) * gain_outp_ptat * i_p + kick + departure;
        I(OUTP, VSS) <+ V(core) * (gain_outp_ctat * i_c + g_outp * (V(OUTP, VSS) - v_out));
        I(VDD, OUTN) <+ V(core) * gain_outn_ctat * i_c;
        I(OUTN, VSS) <+ V(core) * (gain_outn_ptat * i_p + g_outn * (V(OUTN, VSS) - v_out)) + kick + departure;
        I(VDD, VSS) <+ V(core) * i_dd_bias;
    end
endmodule
