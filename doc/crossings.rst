Crossing runs
=============

The specification's corners pair slow devices with cold and low supply, and fast devices with hot
and high supply. The crossings of those ranges are the six corners of
signoff/tsense_crossings.toml: slow devices at high supply or hot, fast devices at low supply or
cold, and slow or fast devices against passives and bipolars of the other sense. That configuration
holds the slope, null, linearity and phase-margin rows at all six, and ``make crossings`` runs
tempco, loop and wakeup there with ``signoff sim`` (outside CI). All figures below are from the
schematic, from one ``make crossings`` run of this revision. tempco and loop sweep temperature
themselves (-40 to 150 °C, loop at codes 0000, 1000 and 1111), so the crossings that differ only in
temperature share their tempco and loop figures. wakeup runs at each crossing's own temperature.

The OTA window margins are the distances of the OTA output from its floor and its ceiling, worst
over the sweep. The plan aims at 0.2 V on each side.

.. list-table::
   :header-rows: 1

   * - crossing
     - slope, null, linearity (tempco)
     - phase margin, least loop gain (loop)
     - OTA margin floor / ceiling, tempco and loop
     - bridge headroom (tempco)
     - wake-up, VALID delay, largest VCE (wakeup)
   * - ss, 3.6 V, -40 °C, wcs
     - 105.8 nA/°C, 52.4 °C, 0.52 °C
     - 63.5°, 52.8 dB
     - 0.83 / 0.56 V, 0.79 / 0.53 V
     - 0.116 V
     - 15.6 µs, 6.3 µs, 1.07 V
   * - ff, 3.0 V, 150 °C, bcs
     - 131.1 nA/°C, 48.5 °C, 0.41 °C
     - 62.4°, 49.5 dB
     - 0.36 / 0.76 V, 0.33 / 0.72 V
     - 0.097 V
     - 14.8 µs, 6.5 µs, 0.65 V
   * - ss, 3.0 V, 150 °C, wcs
     - 105.7 nA/°C, 52.1 °C, 0.56 °C
     - 63.3°, 49.8 dB
     - 0.23 / 1.00 V, 0.19 / 0.98 V
     - 0.116 V
     - 20.6 µs, 10.5 µs, 0.67 V
   * - ff, 3.6 V, -40 °C, bcs
     - 131.1 nA/°C, 48.8 °C, 0.38 °C
     - 62.6°, 49.8 dB
     - 0.96 / 0.30 V, 0.93 / 0.27 V
     - 0.121 V
     - 9.4 µs, 3.1 µs, 1.01 V
   * - ss, 3.0 V, 27 °C, res/cap bcs, hbt wcs
     - 128.4 nA/°C, 53.6 °C, 0.51 °C
     - 62.9°, 42.2 dB
     - 0.095 / 1.15 V, 0.057 / 1.12 V
     - 0.107 V
     - 13.1 µs, 7.2 µs, 0.94 V
   * - ff, 3.6 V, 27 °C, res/cap wcs, hbt bcs
     - 107.9 nA/°C, 47.2 °C, 0.40 °C
     - 63.1°, 42.6 dB
     - 1.09 / 0.17 V, 1.06 / 0.14 V
     - 0.110 V
     - 10.2 µs, 4.1 µs, 0.88 V

Every row of signoff/tsense_crossings.toml holds at every crossing. At the two crossings of passives
against transistors the loop keeps more than 40 dB of gain, but the OTA window margins are 0.057 V
(floor, ss with res/cap bcs, -40 °C) and 0.14 V (ceiling, ff with res/cap wcs, 150 °C), short of
the 0.2 V aim. The window has about 0.15 V to spare there once supply, temperature, process and
resistor spread are taken out (see the design notes).

Two figures miss what the specification asks at the main corners. The slow, hot crossing at 3.0 V
wakes in 20.6 µs, above the 20 µs that the specification gives at ss_cold, where it is 19.3 µs. The
OTA's tail of I_P/2 slews the pass gate down from VDD slowly when the ss devices are hot. The
specification judges the wake-up at the slow, cold corner only, so this is listed here and not kept
as a row. At ff, 3.0 V, 150 °C the least bridge headroom is 0.097 V against the 0.1 V aimed for.
