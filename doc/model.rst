Verilog-A model
===============

model/tsense.va is the whole sensor as one module with the sensor's pins (VDD, VSS, EN, TRIM3 to
TRIM0, OUTP, OUTN). OpenVAF compiles it (``make model``) to build/model/tsense.osdi, which
signoff/tsense.toml loads through ``[spice] osdi``. In ngspice it is an N instance with a .model
card that names the module::

    Ndut vdd 0 en t3 t2 t1 t0 outp outn tsense_model
    .model tsense_model tsense r_ptat=28092.8 ...

The module's defaults are the fit at tt. Bench model fits the parameters again at every corner
from block runs of that corner and writes them on the card (model_card.spice in the run folder).

Equations
---------

With T the simulator's temperature, V_T = kT/q and dT = T - T_ref (T_ref = 50 °C):

.. code-block:: text

   R_PTAT(T)   = r_ptat (1 + r_ptat_tc1 dT + r_ptat_tc2 dT^2)
   L(T)        = (T / T_leak)^3 exp(vg_leak / V_T(T_leak) - vg_leak / V_T)
   I_P         = V_T ln 8 / R_PTAT(T) + i_leak_ptat L(T)
   VBE(T)      = vg0 - (vg0 - vbe0) T / T_ref - eta V_T ln(T / T_ref) + V_T ln(I_P / (V_T ln 8 / R_PTAT))
   V_TAP       = VBE + vos0 + vos1 dT + vos2 dT^2
   R_CTAT(c,T) = r_ctat (1 + r_ctat_step (c - 8)) (1 + r_ctat_tc1 dT + r_ctat_tc2 dT^2)
   I_C         = V_TAP / R_CTAT(code, T) + i_leak_ctat L(T)

   out of OUTP = gain_outp_ptat I_P - gain_outp_ctat I_C - g_outp (V(OUTP) - 1.2 V)
   out of OUTN = gain_outn_ctat I_C - gain_outn_ptat I_P - g_outn (V(OUTN) - 1.2 V)

L(T) is the collector-substrate leakage of npn13G2, normalised to 150 °C. It matters only above
about 110 °C, where it adds about 0.2 µA to each branch at 150 °C. The core cancels most of it,
since the fifty QL devices put the same leakage on the CTAT side as Q8 and Q1 put on the PTAT side.
The PTAT leakage also raises the bias of the CTAT diode, which the last term of VBE(T) carries.
R_PTAT is the effective resistance that gives the PTAT cell's current with (kT/q) ln 8, so it
also holds the departure of ΔVBE from (kT/q) ln 8 (1 % at -40 °C to 3 % at 100 °C). V_TAP differs
from VBE by the OTA's systematic offset, 0.1 to 1.0 mV from -40 to 150 °C, which is 0.3 °C of
reading at the hot end, so the model keeps it.

EN and the TRIM pins switch at VDD/2 through smooth steps, and their weak pulls (30 nA at tt, bench
pulls in the CI run) hold EN low and an open TRIM at 1000. The EN Schmitt trigger's hysteresis and
every mismatch are not modelled.

Wake-up and supply floor
------------------------

The model draws the wake-up and the output below the supply range with four internal nodes that
carry ddt only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets
them wrong. Each is a state from 0 to 1 (or a voltage, for the dead-time timer and the floor):

.. code-block:: text

   enabled     = EN high and VDD > v_core
   dead        charges towards 4 while enabled, passes 1 after t_dead, empties within t_off
   started     = enabled and dead > 1
   wake, core  two lags of t_core each, wake following started and core following wake
   I_P, I_C    scale with core
   kick        = i_kick (wake - core), added to I_diff
   depth       = v_out_knee ln(1 + exp((v_out_floor - VDD) / v_out_knee))
   sag         follows depth with t_out_build while it grows and t_out_recover while it shrinks
   departure   = g_out_floor sag core, added to I_diff

After EN rises, nothing moves for t_dead. The core's currents then rise through two equal lags,
and the start-up kick is the difference of the two lags, x e^-x with x = (t - t_dead) / t_core,
which peaks at i_kick/e one t_core after the dead time and is gone at rest. This is the overshoot
of the transistors (+64 µA on I_diff at 2.2 µs at tt), which a first-order lag does not have.
The transistors' kick falls faster than x e^-x from 3.5 µs on and then undershoots the final
value by about 0.8 µA near 5.7 µs, returning over the next 8 µs. The model draws neither, which
is its largest departure after the kick's rising edge (4.6 µA at 4.8 µs at tt, read from the
records of the run below). The dead time charges and
discharges through separate terms, so a condition that is only partly met (a smooth step near its
edge) gives it no head start.

Below v_out_floor the transistors' I_diff rises by about 24 µA/V at tt, to +11.7 µA at 2.0 V, and
it does so with a lag: it builds with about 0.9 µs and recovers with about 2.6 µs once the supply
is back. The model draws this with the sag state. Below about 1.7 V the transistors' output folds
back, and below 1.1 V (v_core) the core stops. The model keeps the shift growing down to v_core, so
it is not meant below about 1.8 V.

The sensor has no VALID output (doc/datasheet.md), and neither has the model.

Parameters
----------

Values are from bench model at tt (``signoff sim signoff/tsense.toml model --corner tt``, the
extracted core).

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - block run
   * - r_ptat, r_ptat_tc1, r_ptat_tc2
     - Ω, 1/K, 1/K²
     - 28093, 4.22e-5, 3.87e-7
     - core run, unit copy of I_P
   * - i_leak_ptat
     - A
     - 199.7e-9
     - core run, unit copy of I_P
   * - vg0, vbe0, eta
     - V, V, 1
     - 0.9773, 0.59386, 3.343
     - core run, V(VBE)
   * - vos0, vos1, vos2
     - V, V/K, V/K²
     - 4.59e-4, 5.03e-6, 1.29e-8
     - core run, V(TAP) - V(VBE)
   * - r_ctat, r_ctat_tc1, r_ctat_tc2
     - Ω, 1/K, 1/K²
     - 288320, 1.839e-4, 4.20e-7
     - resistor runs over temperature, code 1000
   * - i_leak_ctat, vg_leak
     - A, V
     - 183.7e-9, 1.088
     - resistor runs over temperature, code 1000
   * - r_ctat_step
     - 1
     - 7.132e-3
     - resistor runs at every code, at the corner's temperature
   * - gain_outp_ptat, gain_outn_ctat
     - 1
     - 9.99996, 9.99996
     - bridge runs, sources alone
   * - gain_outp_ctat, gain_outn_ptat
     - 1
     - 10.0002, 10.0002
     - bridge runs, sources less sinks
   * - g_outp, g_outn
     - S
     - 1.01e-9, 1.01e-9
     - bridge runs, outputs at 1.2 and 1.3 V
   * - i_dd_bias
     - A
     - 20e-6
     - not fitted: bench power's 61 µA at tt less the bridge's outputs

The wake-up and floor parameters are not fitted by bench model, so each corner's card keeps
the tt values below. Bench transient (``make model-transient``, see below)
fits the same quantities to the transistor run at every corner and prints them as fit_* figures,
and the defaults are its tt figures. Views are transistors with the core extracted and the
start-up and power-down cells as schematics.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - from
   * - t_dead, t_core, i_kick
     - s, s, A
     - 0.578e-6, 0.593e-6, 182.8e-6
     - bench transient, fit_dead_us, fit_core_us, fit_kick_ua (meas.wake)
   * - v_core
     - V
     - 1.1
     - the 1 ms supply ramp with EN high at tt, where I_diff leaves zero (bench valid_slow_ramp,
       before the VALID benches were removed)
   * - v_out_floor, g_out_floor, v_out_knee
     - V, A/V, V
     - 2.609, 23.8e-6, 16.9e-3
     - bench transient, fit_floor_v, fit_floor_slope_ua_per_v, fit_floor_knee_mv on the slow ramp
       down (meas.floor)
   * - t_out_build, t_out_recover
     - s, s
     - 0.866e-6, 2.58e-6
     - bench transient, fit_floor_build_us, fit_floor_recover_us on the dip
   * - t_off
     - s
     - 20e-9
     - not fitted: the output follows EN falling within tens of ns (bench wakeup)

Block runs
----------

Bench model is a command bench (bench/model.py) that lists tsense_core, tsense_startup and
tsense_pd in its ``cell`` key. $SIGNOFF_NETLIST then holds the core as extracted from its layout,
flat with its capacitances, and the two other cells as schematics. We run every block inside the
extracted core, driven from bench sources, and never take a figure from the whole circuit's
transfer for the fit.

* Core run (bench/model_core.sp). The core is enabled as the power-down cell leaves it, with the
  start-up cell attached as in the sensor, OUTP and OUTN held at 1.2 V and code 1000, and swept
  from -40 to 150 °C. Unit PMOS copies of the two masters give I_P and I_C, and V(VBE) and V(TAP)
  are read directly. It prints nothing unless V(R_PTAT) is within 15 % of (kT/q) ln 8, the tap is
  within 5 mV of VBE and the OTA output is inside its window.
* Resistor runs (same deck). The diode node is forced to 0.5 and then 0.6 V through 1 Ω, so the
  loop puts those voltages on the tap. R_CTAT below the tap is the change of tap voltage over the
  change of I_C, and what I_C carries beyond V_TAP / R_CTAT is the leakage on RTOP. This is done
  over temperature at code 1000 and at the corner's own temperature for all sixteen codes.
* Bridge runs (bench/model_bridge.sp). The PTAT pair is held off and the pass PMOS off, so the two
  masters are plain diodes. They are joined and carry 2 µA each from the bench. OUTP and OUTN are
  held at 1.2 V (sources less sinks), at 1.3 V (output conductance), and at 1.2 V with the NMOS
  references at VSS (sources alone). Because both inputs carry the same current, this run does not
  depend on which master feeds which side of the bridge.

The start-up cell is part of the core run because its four sensing npn units saturate once the
core runs and draw base current from VB, which lowers I_P by 0.04 % at -40 °C and 0.14 % at the
hot end (see the design notes).

Reading and agreement
---------------------

Both the model and the transistors are read the same way, as the datasheet's user would:

    T_read = 50 °C + I_diff / (118 nA/°C),  I_diff = (V(OUTP) - V(OUTN)) / 20 kΩ

with 118 nA/°C the datasheet's nominal slope. The last step of bench model runs the sensor top of
spice/tsense.spice (extracted core, start-up and power-down schematics) and the compiled model on
the same bench as tempco: EN high through 1 kΩ, TRIM pins open, each output into 10 kΩ to 1.2 V in
parallel with 10 pF, -40 to 150 °C in 5 °C steps. The transistor run must pass tempco's liveness
rules. error_c is the largest difference of the two readings, and
the model_agree row holds it to 0.5 °C at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - error_c
     - at
     - slope, model / transistors
     - run
   * - tt
     - 0.060 °C
     - 150 °C
     - 117.48 / 117.47 nA/°C
     - ``signoff sim signoff/tsense.toml model --corner tt``
   * - ss_cold
     - 0.052 °C
     - 150 °C
     - 105.81 / 105.80 nA/°C
     - ``signoff sim signoff/tsense.toml model --corner ss_cold``
   * - ff_hot
     - 0.050 °C
     - 150 °C
     - 131.19 / 131.17 nA/°C
     - ``signoff sim signoff/tsense.toml model --corner ff_hot``

Every figure in this table is the compiled model against the transistor circuit with the core
extracted from its layout and the start-up and power-down cells as schematics, each from one run
of this revision (about three minutes a corner on a loaded machine). Mismatch and the crossings
were not compared, and the wake-up and the supply dip are compared in time below. The fit residuals of the same runs are
printed with error_c. At tt, I_P fits within 172 ppm, VBE
within 0.11 mV, R_CTAT within 60 ppm and the leakage within 0.37 nA. The core run's own I_C agrees
with the one that the resistor runs predict within 258 ppm.

The planted fault bridge_swap feeds the bridge's PTAT side from PG_C and its CTAT side from PG_P
in tsense_core, in the schematic and in the layout script, so LVS still matches. The transistors'
slope then turns to -117.49 nA/°C while the model keeps +117.49 nA/°C, and error_c is 200.2 °C at
tt (the same command in a patched copy, after ``signoff extract``), so model_agree fails with a
figure.

Against the transistors in time
-------------------------------

Bench transient (bench/model_transient.py, in records/tsense_records.toml so that CI does not run
it) fits the corner's card as bench model does and then runs one deck on the transistor circuit and
on the model: EN rising after a long off time, the supply from the corner's level to 2.0 V for
5 µs with 1 µs edges from 50 µs, and a slow ramp down to 1.8 V and back (0.5 ms each way). Both
runs are read alike. The largest difference of I_diff is taken over the whole of each part: the
wake-up (EN to the dip), the dip (its start to the ramp) and the ramp. ``make model-transient``
runs it at three corners (about 20 minutes) and tools/model_transient.py prints the table again
from the runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - largest I_diff difference, wake-up
     - 6.94 µA at 1.6 µs
     - 11.3 µA at 4.0 µs
     - 26.9 µA at 1.9 µs
   * - same, dip
     - 2.05 µA at 57.1 µs
     - 5.78 µA at 56.5 µs
     - 9.99 µA at 53.6 µs
   * - same, slow ramp
     - 1.92 µA at 610 µs
     - 5.43 µA at 442 µs
     - 15.2 µA at 610 µs
   * - fit of the transistors: t_dead, t_core, i_kick
     - 0.578 µs, 0.593 µs, 182.8 µA
     - 0.517 µs, 0.765 µs, 163.2 µA
     - 0.723 µs, 0.531 µs, 150.9 µA
   * - fit of the transistors: v_out_floor, g_out_floor, v_out_knee
     - 2.609 V, 23.8 µA/V, 16.9 mV
     - 2.757 V, 25.9 µA/V, 4.5 mV
     - 2.418 V, 11.4 µA/V, 14.6 mV
   * - fit of the transistors: t_out_build, t_out_recover
     - 0.87 µs, 2.58 µs
     - 0.88 µs, 2.02 µs
     - 1.39 µs, 5.57 µs

Every figure is from single-corner runs of bench transient (``signoff sim
records/tsense_records.toml transient``) on this revision: the compiled model with the corner's
card against the transistors with the core extracted and the start-up and power-down cells as
schematics. At tt, where the defaults come from, the largest departures of I_diff are the kick's
fast rising edge (6.9 µA at 1.6 µs), the transistors' undershoot after the kick, which the model
does not draw, and the first microsecond of the recovery after the dip (2.1 µA). On the slow ramp
the largest difference sits at its bottom, 1.8 V, where the transistors' output has begun to fold
back. Above 1.9 V the two stay within 0.71 µA (read from the same records). The fit residuals are
7.3 µA on the kick's rising edge and 2.1 µA on the dip.

The model does not follow the corners in time, because its wake-up and floor parameters are the
tt values at every corner. At ff_hot the floor sits 0.19 V lower with half the growth, so the
model's I_diff is up to 10 µA off in the dip and 15 µA at the bottom of the ramp. The fitted
figures per corner are in the table, and a card for another corner must take them from there.
