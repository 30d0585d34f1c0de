// tsense: PTAT minus CTAT current, nulled near 50 C, times ten into OUTP and OUTN.
// The defaults are the fit of the block runs of bench model at tt; the bench writes each
// corner's own fit on the .model card.

`include "constants.vams"
`include "disciplines.vams"

module tsense(VDD, VSS, EN, TRIM3, TRIM2, TRIM1, TRIM0, OUTP, OUTN, VALID);
    inout VDD, VSS, EN, TRIM3, TRIM2, TRIM1, TRIM0, OUTP, OUTN, VALID;
    electrical VDD, VSS, EN, TRIM3, TRIM2, TRIM1, TRIM0, OUTP, OUTN, VALID;

    // wake-up and VALID state, 0 to 1
    electrical wake, ready;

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

    // pins and timing, not fitted: benches wakeup and pulls at tt, and the datasheet
    parameter real i_pull = 30e-9 from [0:inf);             // A, weak pulls of EN (down) and TRIM (1000), bench pulls
    parameter real v_pull = 0.1 from (0:inf);               // V, span over which a pull reaches its full current
    parameter real v_logic = 0.05 from (0:inf);             // V, width of the input thresholds at VDD/2
    parameter real i_dd_bias = 20e-6 from [0:inf);          // A, bench power's 61 uA at tt less the bridge's 41 uA
    parameter real t_wake = 5.9e-6 from (0:inf);            // s, EN to the output within 100 nA (bench wakeup)
    parameter real t_valid = 2.5e-6 from (0:inf);           // s, EN to VALID (bench wakeup)
    parameter real t_off = 20e-9 from (0:inf);              // s, EN low or supply low to outputs off and VALID low
    parameter real v_supply_valid = 2.9 from (0:inf);       // V, VALID needs VDD above this
    parameter real r_valid = 1e3 from (0:inf);              // Ohm, VALID driver

    real temp, vt, dt, leak;
    real en_on, supply_ok, regulating, bit3, bit2, bit1, bit0, code;
    real r_ptat_t, r_ctat_t, i_ptat_ideal, i_p, vbe, v_tap, i_c;
    real tau_wake, tau_ready, tau, ready_target;
    real vdd;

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

        // wake-up: the core's currents follow EN with a first-order lag; after t_wake they are
        // within exp(-5) of their final value, under 100 nA for the largest output
        tau_wake = t_wake / 5;
        tau = t_off + (tau_wake - t_off) * en_on;
        I(wake) <+ V(wake) - en_on;
        I(wake) <+ tau * ddt(V(wake));

        // bridge
        I(VDD, OUTP) <+ V(wake) * gain_outp_ptat * i_p;
        I(OUTP, VSS) <+ V(wake) * (gain_outp_ctat * i_c + g_outp * (V(OUTP, VSS) - v_out));
        I(VDD, OUTN) <+ V(wake) * gain_outn_ctat * i_c;
        I(OUTN, VSS) <+ V(wake) * (gain_outn_ptat * i_p + g_outn * (V(OUTN, VSS) - v_out));
        I(VDD, VSS) <+ V(wake) * i_dd_bias;

        // VALID: rises t_valid after EN once the core regulates and the supply is up, falls
        // within t_off otherwise
        regulating = 0.5 * (1 + tanh((V(wake) - 0.5) / 0.05));
        supply_ok = 0.5 * (1 + tanh((vdd - v_supply_valid) / 0.02));
        ready_target = en_on * regulating * supply_ok;
        tau_ready = max(t_valid / ln(2) - tau_wake, t_off);
        I(ready) <+ V(ready) - ready_target;
        I(ready) <+ (t_off + (tau_ready - t_off) * ready_target) * ddt(V(ready));
        I(VALID, VSS) <+ (V(VALID, VSS) - vdd * 0.5 * (1 + tanh((V(ready) - 0.5) / 0.05))) / r_valid;
    end
endmodule
