Design review
=============

The plan was reviewed before the first circuit, by working concrete cases through it at the worst
corners. The table keeps each finding with its failing case, how bad it was, the fix now in the
design, and the bench, row or test that covers it. Rows R1 to R9 are the first review; rows C1 and
C2 come from a second reading of the plan and the specification; rows D1 to D5 from the review of
the first circuit, E1 to E4 from the review of the drawn core and the model, and P4 and P5 from the
review of the VALID plan (P1 to P3 belong to the readout, which is not built yet). The figures in the failing cases
are the reviews' arithmetic on the plan, not simulations; every other figure is from ngspice, from the run it names ("CI run" is the
`signoff run signoff/tsense.toml` of CI on this revision, which simulates the core extracted from
its layout with the start-up and power-down cells as schematics).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 5T PMOS-input OTA can't pull a PMOS gate that sits at VDD - VSG; its output tops out at
       VBE plus the input threshold, so I_C runs away and there is no null.
     - blocks every row
     - The OTA drives a pass PMOS under the diode-connected master (PG_C). The master is 4/16 µm and
       the pass 12/8 µm, so the pass gate falls where the OTA's ceiling is lowest.
     - Bench tempco prints ``ota_margin_low_v`` and ``ota_margin_high_v`` at every corner;
       ``make crossings`` runs tempco, loop and wakeup at ff, 3.0 V and ss, 3.6 V (doc/crossings.rst).
   * - R2
     - The kit gives each npn13G2 instance 10 % sigma of IS. With Q1 = 1 and Q8 = 8 units the null
       moves about 9 °C sigma.
     - blocks the stretch row
     - Q1 = 25 units, Q8 = 200 units, CTAT diode of 8 units, rppd 1 µm wide; null searched over the
       whole range; trim range ±9.5 °C (bench trim, CI run).
     - Row null_spread (40 samples, bench null); the fault-free run with M = 1 is in
       doc/mismatch.rst.
   * - R3
     - With PMOS cascodes parked at VDD and npn cascodes at VSS, every PG_P copy runs through an off
       cascode and the start-up never lets go.
     - blocks start-up
     - PMOS cascode gates (VPC) park at VSS; npn cascode gates and every npn collector at VSS;
       cascode and VBE-step bias from uncascoded PG_P copies; the start-up senses Q1's current with
       its own npn under an NMOS cascode.
     - Bench wakeup after a long off time and after a 1 µs off window; bench startup with EN rising
       halfway up a 1 ms ramp.
   * - R4
     - Benches that compare the circuit with its own DC solution pass a dead circuit, and a loop with
       swapped inputs reads about 270° of margin.
     - misleads
     - Every bench prints figures only after ``meas.check_live``: V(R_PTAT) within 15 % of
       (kT/q) ln 8, tap within 5 mV of VBE, kick under 1 % of I_P, OTA output inside its window. The
       loop bench needs 40 dB of positive loop gain and unwraps the phase from DC.
     - Planted fault ``ota_inputs_swapped`` must fail ctat_pm; tests/test_meas_live.py has a case
       for each rule.
   * - R5
     - A dead or disabled sensor gives I_diff = 0, which reads as 50 °C.
     - misleads the supervisor
     - The start-up kick wakes the PTAT cell from any state, and the benches show the sensor live
       before they print. The VALID output planned for this case was removed with D1, so the
       supervisor cannot tell a dead sensor from one at 50 °C.
     - Row startup and row function (every corner, liveness rules); tests/test_no_kick.py plants
       tests/faults/no_kick.patch in a copy and shows that the PTAT cell and the output then stay
       dead after EN.
   * - R6
     - An open EN or TRIM pin crowbars an inverter; a mid-level TRIM bit moves the null.
     - costs margin
     - Pulls of at most 42 nA at ff, -40 °C, 3.6 V (four 0.15/700 µm NMOS on EN and TRIM[2:0], two
       0.15/500 µm PMOS on TRIM[3]; bench pulls, row pull_current, CI run), Schmitt EN, VDD-level drive in
       the datasheet.
     - Bench power with the pins open (``idd_off_open_ua``, row idd_off at 150 °C); bench tempco with
       the TRIM pins open; row trim_open (open pins against code 1000).
   * - R7
     - The NMOS sinks of the bridge leave saturation at ff, 150 °C, where OUTN is lowest and the
       current highest.
     - blocks slope and linearity
     - Wide-swing NMOS cascodes (bias diode 1.5/16 µm, cascode unit 12/2 µm) over 8/16 µm sink
       units.
     - Bench tempco prints ``bridge_vds_margin_v`` (0.115 V or more at every corner in the CI run;
       0.098 V at the ff, 3.0 V crossing, ``make crossings``).
   * - R8
     - Without compensation the CTAT loop has 36 to 64° of margin; the capacitor that fixes it must
       be slewed.
     - blocks ctat_pm
     - 4 pF cap_cmim on the pass gate, OTA input pair in strong inversion.
     - Row ctat_pm (bench loop, codes 0000, 1000 and 1111, -40 to 150 °C); row wakeup at ss_cold.
   * - R9
     - The NMOS reference nodes left out of the wake-up budget take 12 to 16 µs at ss_cold.
     - costs margin
     - Wake-up taken as the slowest chain; references kept to one unit each.
     - Row wakeup at ss_cold, core extracted: 9.0 µs (CI run).
   * - C1
     - Parking the OTA output at VDD with the VBE and tap nodes at VSS turns both input PMOS on:
       current runs from the parked output through the pair into the parked mirror. The PMOS
       cascode bias diode, parked at VSS, conducts likewise.
     - costs the off current
     - An NMOS switch (MSER) between the OTA output and the pass gate opens when off; the OTA output
       parks at VSS and the pass gate, with the compensation capacitor, at VDD. The PMOS cascode bias
       diode has a PMOS switch in its source (MPYS), and so has the start-up pull-up (MWS).
     - Row idd_off_static (own, every corner) and row idd_off at 150 °C, bench power (0.019 µA
       worst, CI run).
   * - C2
     - Swapping TRIM[0] and TRIM[2] in the pass tree passes every row, since the benches used only
       codes 0000, 1000 and 1111; the plan also never said which way a code moves the null.
     - misleads the trim
     - The pin table states the direction: a higher code selects a higher tap, which lowers the
       null. Bench trim finds the null at all 16 codes.
     - Rows trim_step_low and trim_step_high (own, each step between 0.8 and 1.8 °C, lower null for
       a higher code) and trim_open; planted fault ``trim_bits_swapped`` (TRIM[0] and TRIM[2]
       exchanged in the tree) must fail trim_step_low.
   * - D1
     - VALID rose 4 to 5 µs after EN while I_diff was still 13 to 22 µA from its final value, rose
       on a 1 µs supply ramp with the output 14 µA off, and stayed high through supply dips to
       2.5 V and 2.7 V after which the output was 5 to 18 µA off.
     - misleads the supervisor
     - VALID removed. The start-up detector with the two branch-current comparators stayed
       dishonest, a VALID cell with a tap window, a supply floor, a slope check and a delay left the
       DC benches without an operating point, and three attempts at an honest VALID on the timer
       design left it dishonest (doc/design_notes.rst). The pin is out of the netlist, the model and
       the datasheet, which tells the user to wait 20 µs after EN and after the supply is back in
       its range.
     - Not built: rows valid_wake, valid_delay, valid_fast_ramp, valid_slow_ramp, valid_shallow_dip,
       valid_deep_dip and ramp_valid_off stand in signoff/pending with their last figures (0.70 to
       63 µA from the final output while VALID was high, single-corner runs). Rows wakeup and
       function (within 100 nA of the settled output in at most 20 µs) give the wait.
   * - D2
     - On a 1 µs supply ramp with EN high the pass-gate capacitor to VSS held the gate low while PG_C
       rose, so the pass PMOS turned fully on and RTOP (the leakage-matching npn's VCE) reached
       1.74 V at ff_hot.
     - blocks npn_vce
     - CC runs from the pass gate to VDD, so the gate follows a supply step as PG_C does.
     - Row npn_vce_supply (own, every corner, bench vce: 1 µs and 1 ms ramps with EN high and a
       3.6 to 1.2 to 3.6 V dip): 1.19 V at ss_cold, 1.05 V at tt, 1.21 V at ff_hot (CI run, core
       extracted). Row ctat_pm keeps 60.9° or more at the three corners.
   * - D3
     - At the passives-against-transistors crossings the OTA sat at its window edge and the loop gain
       fell to 33 to 37 dB, below the loop bench's 40 dB.
     - blocks ctat_pm at a crossing
     - OTA load 40/24 µm near weak inversion with an I_P/2 tail, pass PMOS 8.5/8 µm; the pass gate is
       pulled down by one I_P during wake-up (power-down cell) to win back the slew time.
     - signoff/tsense_crossings.toml (six crossings, slope, null, linearity and phase margin rows,
       run by CI, core extracted); loop gain 42.2 and 42.9 dB at the two passives crossings
       (``make crossings``). The 0.2 V window aim is missed there (0.057 V floor, 0.14 V ceiling,
       doc/crossings.rst).
   * - D4
     - 50 mV of supply ripple moved the reading by up to 21 °C peak to peak; VDD to I_diff peaked at
       37 µA/V near 220 kHz.
     - misleads every reading
     - The same capacitor return as D2.
     - Row supply_rejection (own, tt, bench psrr, at most 2 µA/V): 1.64 µA/V at 126 kHz; row
       supply_ripple_agreement (transient at 100 kHz against AC). CI run, core extracted.
   * - D5
     - R_CTAT's bottom segment was 1047 µm, beyond the rppd PCell's 1 mm; the core's hv MOS are
       longer than the PCell form's 10 µm; tsense_pd's pulls were 0.15 µm wide and 500 to 700 µm
       long.
     - blocks the layout
     - R_CTAT below tap 0 is eleven 95.55 µm segments. The long MOS are kept (series stacks cost
       the loop its margin) and listed in signoff/pending (long_hv_mos). The pulls are single
       0.3/10 µm devices whose gates come from a diode fed by a chain of 80 PMOS of 0.3/10 µm, as in
       E1.
     - signoff/tsense_core.toml: the drawn core passes the kit's DRC and matches in LVS. Row
       pull_current (bench pulls, -40 to 150 °C): 26.1 nA at tt, 19.0 nA at ss_cold, 34.3 nA at
       ff_hot at -40 °C (single-corner runs).
   * - E1
     - With EN open on a 1 µs supply ramp the pulls' gate charge lifted EN to 2.2 V, the sensor ran
       for 38 µs with VALID high and I_diff up to 62 µA, and the Schmitt input drew up to 648 µA
       while EN crossed mid-level. Open TRIM pins read the wrong code for over 10 µs at ff, 3.6 V,
       -40 °C.
     - breaks the off state on power-up
     - The pulls are short devices (0.3/10 µm) with their gates on a bias node fed by about 40 nA
       at tt that runs with EN low, so their channel charge lands on that node and on VDD, never on
       a pin. Each pin has a 15 × 15 µm cap_cmim to its rest rail that holds it through the ramp,
       before the bias is up.
     - Bench power_ramp (EN and TRIM open on 1 µs and 10 µs supply ramps, EN driven at 50 µs) and
       its own rows at every corner: abs(I_diff) at most 10.6 nA (ramp_idiff_off), supply current
       at most 0.112 µA from 5 µs after the ramp (ramp_idd_off), open TRIM pins within 6.3 % of VDD
       from their rest rails (ramp_trim_open), single-corner runs at tt, ss_cold and ff_hot. VALID
       stayed under 40 µV in the same runs, before the pin was removed (D1).
   * - E2
     - The model's VALID was a 2.9 V floor and its wake-up a first-order lag, where the transistors
       overshot to +62 µA and kept VALID high through a dip.
     - misleads chip-level checks
     - The model draws the wake-up's dead time, two lags and the kick's overshoot, and the output
       below the supply floor, with parameters fitted from bench transient at tt. It has no VALID,
       since the circuit has none (D1). doc/model.rst says where it departs from the transistors.
     - Bench transient (``make model-transient``, records/tsense_records.toml): model against
       transistors on the wake-up, a dip to 2.0 V and a slow ramp at three corners (doc/model.rst);
       row model_agree unchanged.
   * - E3
     - At ff, 3.6 V, -40 °C with TRIM 0000 RTOP (the QL collectors) peaked at 1.483 V on the
       wake-up after a 1 µs off window, where the rows ran code 1000 at three corners only.
     - costs margin on a binding row
     - The VCE rows run codes 0000, 1000 and 1111, and signoff/tsense_crossings.toml holds both at
       ff, 3.6 V, -40 °C. The peak is set by the pass-gate boost, which stays on while I_C is under a
       third of an I_P that overshoots in the kick. With VALID's comparators gone the peak is
       1.412 V (signoff run of signoff/tsense_crossings.toml, core extracted). Not fixed: the 1.4 V aim is missed, and a smaller boost sink that met it stalled
       other runs (signoff/pending, e3_vce_aim; doc/design_notes.rst).
     - Rows npn_vce_window (bench wakeup) and npn_vce_supply (bench vce) at ff_3v6_m40 and at the
       three corners, codes 0000, 1000 and 1111.
   * - E4
     - Bench valid counted VALID as high at a supply near zero (7.2 µV of VDD, 44 µV of VALID), and
       both dip decks reported the power-up before the dip.
     - misleads, and would fail an honest VALID
     - VALID counted as high only above 0.8 V once VDD was past 1.5 V, and the dip rows were judged
       from the start of the first dip. The three timer attempts of D1 were judged that way. The
       measurement, its benches and its tests went out with the pin.
     - Closed with D1: there is no VALID to judge. The dip start (meas.transient.dip_start) stays
       for bench transient, with its tests in tests/test_meas_transient.py.
   * - P4
     - A VALID timer charged by a core current spreads 2.2 to 3.4 times over the corners, where the
       window between the slowest settling and 20 µs allows 1.3 to 2.
     - blocks the VALID rows
     - Two timers of k R_T C_T were built (doc/design_notes.rst): C_T charged from the switched
       supply through 0.78 MΩ of rppd against a tap of the same supply, and a current V_REF / R_T
       mirrored into C_T against a tap of V_REF. Neither kept every DC bench's operating point and
       the dip rows, so VALID was removed (D1).
     - Not built: valid_delay stands in signoff/pending with the attempts' delays.
   * - P5
     - A VBE-referenced supply floor moves from 3.28 V at -40 °C to 2.02 V at 150 °C.
     - blocks VALID at ss_cold
     - The attempts compared a supply divider with a bandgap-like level from the PTAT cell (VBE
       plus I_P R_X), since (I_P + I_C) R_X falls with I_C below about 2.7 V and read a 2.0 V dip as
       a good supply. No level floor meets the dip rows at tt: on a 10 µs edge the output is 110 nA
       off at 3.12 V (bench valid_shallow_dip at tt, single-corner run, core extracted), above any
       floor that still lets VALID rise at 3.0 V at ss_cold.
     - Not built: valid_shallow_dip and valid_deep_dip stand in signoff/pending; the floors printed
       at -40, 27 and 150 °C are in doc/design_notes.rst.
