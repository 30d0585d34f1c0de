Crossing runs
=============

The specification's corners pair slow devices with cold and low supply, and fast devices with hot
and high supply. The crossings of those ranges are the six corners of
signoff/tsense_crossings.toml: slow devices at high supply or hot, fast devices at low supply or
cold, and slow or fast devices against passives and bipolars of the other sense. That configuration
holds the slope, null, linearity and phase-margin rows at all six, and the two VCE rows at ff,
3.6 V, -40 °C, where the wake-up VCE is highest. ``make crossings`` runs tempco, loop and wakeup at
all six with ``signoff sim``.

The tempco and loop figures below are from one ``signoff run signoff/tsense_crossings.toml`` of
revision f916cdb, and the wake-up figures from single-corner ``signoff sim`` runs of bench wakeup at
revision 8b2e29d, not rerun since; the core's layout has since gained Metal1 on the supply straps of
six dummy fingers (doc/layout.rst), and at ff, 3.6 V, -40 °C, the one crossing where the
configuration runs bench wakeup, f916cdb gives the same figures (8.1 µs, 1.41 V). All are with the
core extracted from its layout (capacitance) and the start-up and power-down cells as schematics.
tempco and loop sweep temperature themselves (-40 to 150 °C, loop at codes 0000, 1000 and 1111), so
the crossings that differ only in temperature share their tempco and loop figures. wakeup runs at
each crossing's own temperature, at codes 1000, 0000 and 1111, and its settling is the time until
the output stays within 100 nA of its settled value.

The OTA window margins are the distances of the OTA output from its floor and its ceiling, worst
over the sweep. The plan aims at 0.2 V on each side.

.. list-table::
   :header-rows: 1

   * - crossing
     - slope, null, linearity (tempco)
     - phase margin, least loop gain (loop)
     - OTA margin floor / ceiling, tempco and loop
     - bridge headroom (tempco)
     - wake-up, largest VCE (wakeup)
   * - ss, 3.6 V, -40 °C, wcs
     - 105.9 nA/°C, 52.4 °C, 0.52 °C
     - 61.8°, 52.8 dB
     - 0.83 / 0.56 V, 0.79 / 0.53 V
     - 0.123 V
     - 9.9 µs, 1.07 V
   * - ff, 3.0 V, 150 °C, bcs
     - 131.2 nA/°C, 48.5 °C, 0.40 °C
     - 60.6°, 49.5 dB
     - 0.36 / 0.76 V, 0.33 / 0.73 V
     - 0.096 V
     - no figures: the enabled operating point failed (10.2 µs from the transient alone)
   * - ss, 3.0 V, 150 °C, wcs
     - 105.8 nA/°C, 52.1 °C, 0.57 °C
     - 61.6°, 49.9 dB
     - 0.23 / 1.00 V, 0.19 / 0.98 V
     - 0.122 V
     - 11.4 µs, 0.79 V
   * - ff, 3.6 V, -40 °C, bcs
     - 131.2 nA/°C, 48.8 °C, 0.37 °C
     - 60.8°, 49.9 dB
     - 0.96 / 0.30 V, 0.93 / 0.27 V
     - 0.128 V
     - 8.1 µs, 1.41 V
   * - ss, 3.0 V, 27 °C, res/cap bcs, hbt wcs
     - 128.5 nA/°C, 53.6 °C, 0.52 °C
     - 61.4°, 42.2 dB
     - 0.095 / 1.15 V, 0.057 / 1.12 V
     - 0.101 V
     - stopped at the second EN edge (8.0 µs, 0.95 V with a 2 ns step)
   * - ff, 3.6 V, 27 °C, res/cap wcs, hbt bcs
     - 108.0 nA/°C, 47.2 °C, 0.39 °C
     - 61.2°, 42.9 dB
     - 1.09 / 0.17 V, 1.06 / 0.14 V
     - 0.117 V
     - 10.2 µs, 1.19 V

Every row of signoff/tsense_crossings.toml holds at every crossing (SIGNOFF PASS). The slowest
wake-up is 11.4 µs at ss, 3.0 V, 150 °C, under the 13 µs aimed for. Two wake-up runs did not give
the bench's figures, and neither crossing is a row of the configuration:

- At ff, 3.0 V, 150 °C the operating point with EN high failed (gmin and source stepping, then the
  transient operating point), so the post printed nothing. The three transients ran through, and
  read against the output at the end of each EN window the output settled within 10.2 µs after
  the long off time and 10.3 µs after 1 µs off.
- At ss, 3.0 V, 27 °C with res/cap bcs the EN edge after 1 µs off stopped on a time step too small
  at PG_P (62.006 µs). A scratch copy of the same deck with the step held under 2 ns instead of
  10 ns ran through: 7.98 µs, largest VCE 0.95 V. Every run of the bench would take that much
  longer, so the bench keeps 10 ns.

At the two crossings of passives against transistors the loop keeps more than 40 dB of gain, but
the OTA window margins are 0.057 V (floor, ss with res/cap bcs, -40 °C) and 0.14 V (ceiling, ff
with res/cap wcs, 150 °C), short of the 0.2 V aim. The window has about 0.15 V to spare there once
supply, temperature, process and resistor spread are taken out (see the design notes).

On the schematic the slow, hot crossing at 3.0 V woke in 20.6 µs. With the core extracted it
wakes in 11.4 µs. The two views differ in their wire capacitance (none against extracted)
and in self-heating (off in the schematic, on in the extracted units); which of them moves the
wake-up was not traced. Two figures stay close to their bounds. At ff, 3.0 V, 150 °C the least
bridge headroom is 0.096 V against the 0.1 V aimed for. At ff, 3.6 V, -40 °C the largest npn13G2
VCE during the wake-up is 1.41 V, under the 1.5 V limit but above the 1.4 V aim (signoff/pending,
e3_vce_aim), where the main corners reach 1.11 V at most.
