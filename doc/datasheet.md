# tsense datasheet

tsense is an on-die temperature sensor for a smart-power chip on IHP SG13G2. It runs from the chip's
3.0 to 3.6 V supply on sg13_hv devices and delivers a differential output current that is zero at
about 50 °C and changes by about 117 nA/°C from -40 to 150 °C. The chip's supervisor enables it for
short windows: it settles within 12 µs of EN and draws under 0.1 µA when off with TRIM
at its default, even at 150 °C.

Every figure on this page is from ngspice with the kit's models at the named corner. The core
(tsense_ptat, tsense_ota, tsense_vbe2i and tsense_bridge) is simulated as drawn, extracted from its
layout with its capacitance, and the start-up and power-down cells as schematics without wire
load ("core extracted"). The run is named beside each figure. "signoff run" is one
`signoff run signoff/tsense.toml` of this circuit (revision f916cdb), the run that CI makes.

## How it works

A self-biased ΔVBE cell makes I_P = (kT/q) ln 8 / R_PTAT from 25 npn13G2 units (Q1) against 200
(Q8). A second npn13G2 diode, biased by a copy of I_P, gives VBE, and a five-transistor OTA copies
VBE onto a tap of R_CTAT through a pass PMOS, so I_C = VBE / R_CTAT(tap). I_P rises with
temperature and I_C falls; they are equal near 50 °C. A bridge of cascoded ×10 mirrors sources
10·I_P into OUTP and 10·I_C into OUTN, and sinks 10·I_C from OUTP and 10·I_P from OUTN, so

    I_diff = (I_OUTP - I_OUTN) / 2 = 10 (I_P - I_C)

with currents counted out of the pins. The technique is that of B. Ton, S. Chen, D. Prêle and
M. Gonzalez, "Setting Point and Operation Range of a BiCMOS On-Chip Thermometer", sections 3.1 to
3.3.

At 150 °C each npn13G2 unit leaks about 0.7 nA from its collector to the substrate (a DC run of one
unit of the kit's model). The 200 Q8
units would add their leakage to I_P, so fifty Nx = 10 npn13G2 devices with their collectors on the
CTAT branch add the same leakage to I_C. The kit models npn13G2 only up to 125 °C, so the figures
from 125 to 150 °C, where this leakage matters, are extrapolated.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | the only supply |
| EN | input, Schmitt | VDD logic | high: on. Low or open: off, all bias nets parked. A 1.2 V high does not enable the sensor. Held low by a pull-down of at most 34 nA (bench pulls); through a supply ramp a 15 × 15 µm capacitor to VSS holds it low until the pull's bias is up |
| TRIM[3:0] | input, static | VDD logic | selects the R_CTAT tap. Open pins read 1000, the untrimmed default, also during and 5 µs after a supply ramp (bench power_ramp). A higher code lowers the null by about 1.3 °C a step |
| OUTP, OUTN | current outputs | 1.0 to 1.4 V | each into 10 kΩ to 1.2 V in parallel with 10 pF; high impedance when off |

The sensor has no VALID output. The VALID pin of the plan rose while the output was still up to
63 µA from its final value and stayed high through supply dips (design-review fault D1), and the
circuits tried in its place never gave an honest one (doc/design_notes.rst). A pin that misleads
the supervisor is worse than none, so it was removed. The supervisor times its readings instead,
as given below. Note that a dead or disabled sensor gives I_diff = 0, which reads as the null
temperature.

## Reading it

Drive EN and TRIM from VDD-level logic. The output is read as a temperature with

    T = 50 °C + I_diff / (118 nA/°C)

which is the nominal conversion that the model and the records use. After the one-point trim
below, this reads within 0.9 °C at tt, and within 3.4 °C for the worst of 40 mismatch samples at
tt. The slope moves by about ±10 % over process and supply, which is up to 12 °C at the ends of
the range at ss_cold and ff_hot (records on the model, doc/records.rst).
A user who needs better should read with each part's own slope, taken at a second test
temperature: the records then give 0.5 °C at tt, 1.1 °C at ss_cold and 0.4 °C at ff_hot.

After EN rises, wait 20 µs before reading the outputs. Bench wakeup, with EN rising after a long
off time and after 1 µs off, finds the output within 100 nA of its settled value after 9.7 µs at
ss_cold, 9.3 µs at tt and 10.7 µs at ff_hot (single-corner `signoff sim` runs, core extracted).
At the crossings of the ranges it takes 8.0 to 11.4 µs, the slowest at ss, 3.0 V, 150 °C
(single-corner runs; two of the six runs needed a closer look, doc/crossings.rst).
While the start-up kick runs, the outputs swing far beyond their range (I_diff up to about 60 µA
at ss_cold, as the wake-up curve shows).

The same wait applies after the supply settles. Once VDD has been below 3.0 V, on a ramp from 0 V
or in a dip, wait 20 µs from the moment VDD is back inside 3.0 to 3.6 V. No bench judges the
output after a supply event, so this wait is the wake-up time of bench wakeup. Note that a deep
dip when hot may need longer. Bench transient fits the output's return after a dip to 2.0 V with
a lag of 2.6 µs at tt and 5.6 µs at ff_hot (single-corner runs, transistors with the core
extracted, doc/model.rst), and the ff_hot fit then takes about 22 µs to come within 100 nA. A
supervisor that sees such dips at high temperature should wait 25 µs.

## Trim

The null is trimmed once, on the tester, at 50 °C: the code is the one whose reading is closest to
50 °C, and it is then driven statically on TRIM[3:0]. Open pins read 1000, the untrimmed default.

| TRIM[3:0] | null, tt (bench trim, signoff run, core extracted) |
|---|---|
| 0000 | 60.3 °C |
| 1000 (pins open) | 50.0 °C |
| 1111 | 41.5 °C |

The three nulls were read here from the zero crossings in that run's records. Each step moves the
null by 1.19 to 1.32 °C in the same direction (bench trim at tt, signoff run, core extracted).
The range of ±9.4 °C covers about ±4.5 sigma of the untrimmed null spread. On the model, the
corners take codes 1000 (tt), 1010 (ss_cold) and 0111 (ff_hot), and 40 mismatch samples at tt take
codes 0101 to 1100, with a null sigma of 1.87 °C before trim and 0.38 °C after (records on the
model, each sample's card fitted from block runs of the extracted core with that sample's
mismatch).

## Characteristics

All figures are from the signoff run, core extracted, except where the row says otherwise.

| parameter | condition | ss_cold | tt | ff_hot | limit | run |
|---|---|---|---|---|---|---|
| slope | -40 to 150 °C, TRIM open | 105.8 | 117.5 | 131.2 nA/°C | 80 to 160 | bench tempco |
| null | TRIM open | 52.1 | 50.0 | 48.8 °C | 30 to 70 | bench tempco |
| deviation from line | -40 to 150 °C | 0.57 | 0.46 | 0.37 °C | ≤ 3 | bench tempco |
| CTAT loop phase margin | codes 0000, 1000, 1111, -40 to 150 °C | 61.6 | 61.1 | 60.8° | ≥ 55 | bench loop |
| CTAT loop gain at DC, least | same | 49.9 | 51.6 | 49.9 dB | ≥ 40 | bench loop |
| wake-up to 100 nA | EN through 1 kΩ, 10 ns edge | 9.7 | 9.3 | 10.7 µs | ≤ 20 at ss_cold | bench wakeup |
| weak pull current | pin held opposite its rest level, -40 to 150 °C | 19 | 26 | 34 nA | ≤ 50 | bench pulls |
| open pins on a supply ramp | EN and TRIM open, 1 µs and 10 µs ramps from 0 V: largest abs(I_diff); supply current from 5 µs after the ramp | 9.9 nA; 0.062 µA | 8.6 nA; 0.071 µA | 5.8 nA; 0.111 µA | ≤ 100 nA; ≤ 1 µA | bench power_ramp |
| supply shift | 3.0 to 3.6 V | | 0.31 °C | | ≤ 1.5 at tt | bench supply |
| supply rejection, VDD to I_diff | 1 kHz to 10 MHz, largest | | 1.67 µA/V (at 126 kHz) | | ≤ 2 at tt | bench psrr |
| enabled current | | 52 | 61 | 79 µA | ≤ 120 at tt | bench power |
| off current | 150 °C, EN low, TRIM at 1000, driven or open | 0.040 | 0.054 | 0.071 µA | ≤ 1 (stretch) | bench power |
| model agreement, reading | -40 to 150 °C, model against transistors | 0.05 | 0.063 | 0.05 °C | ≤ 0.5 at tt | bench model (ss_cold and ff_hot: single-corner runs before VALID was removed) |
| null spread | 40 mismatch samples, tt | | sigma 2.06 °C | | ≤ 2.667 (stretch) | bench null |
| PTAT current after supply ramp | 1 µs and 1 ms ramps, EN late | 1.35 | 1.92 | 3.18 µA | ≥ 1 | bench startup |
| largest npn13G2 VCE | enabled, -40 to 150 °C | 0.77 | 0.76 | 0.76 V | ≤ 1.5 | bench tempco |
| largest npn13G2 VCE | off, waking and settled, codes 0000, 1000, 1111 | 1.09 | 1.02 | 1.11 V | ≤ 1.5 | bench wakeup |
| largest npn13G2 VCE | EN high, 1 µs and 1 ms supply ramps, dip to 1.2 V, codes 0000, 1000, 1111 | 1.20 | 1.06 | 1.23 V | ≤ 1.5 | bench vce |
| OTA window margin, low / high | -40 to 150 °C, bench loop | 0.19 / 0.98 | 0.57 / 0.62 | 0.93 / 0.27 V | 0.2 V aimed | bench loop |
| bridge VDS - VDSAT, smallest | -40 to 150 °C | 0.122 | 0.125 | 0.128 V | 0.1 V aimed | bench tempco |

The OTA output comes within 0.19 V of its floor at ss_cold in bench loop (0.23 V in bench tempco),
just short of the 0.2 V that the design aims at; the loop gain there is still 49.9 dB. The
crossings of the ranges are recorded in doc/crossings.rst.

The VCE figures are without wire load on the start-up and power-down cells. Wire capacitance on
DET and ENB raises the wake-up peak of RTOP at ff, 3.6 V, -40 °C, and as much on DET as on a net
between the blocks brings it to the 1.5 V limit, so those two nets must be kept short when the
cells are drawn. Each TRIM pin held against its pull adds that pull's current to the off current
(weak pull current row).

The corners are ss at 3.0 V and -40 °C with passives and bipolars at wcs (ss_cold), tt at 3.3 V and
27 °C, and ff at 3.6 V and 150 °C with passives and bipolars at bcs (ff_hot). Benches that sweep
temperature sweep it at every corner; the rest run at the corner's own temperature.

## Model

model/tsense.va is a Verilog-A model of the whole sensor with the same pins, compiled by OpenVAF
(`make model`). Its parameters are fitted at each corner from block runs of the extracted core
(the PTAT cell's current, the CTAT diode's VBE, R_CTAT at every code, the bridge's gains and output
conductance), never from the whole circuit's transfer. Over -40 to 150 °C its reading agrees with
the transistors within 0.060 °C at tt, 0.052 °C at ss_cold and 0.050 °C at ff_hot (bench model).
It also draws the wake-up with the start-up kick and the output's shift below the supply range,
with tt values from bench transient, which compares it
with the transistors in time (doc/model.rst). The EN hysteresis and mismatch are not modelled.
doc/model.rst gives the equations, the parameter table and where the model departs from the
transistors.

## Curves

![transfer at three corners and its error from each corner's line](tsense_transfer.png)

![wake-up at ss_cold](tsense_wakeup.png)

![CTAT loop gain and phase](tsense_loop.png)

![null against trim code](tsense_trim.png)

![supply to output](tsense_psrr.png)

![reading error after a one-point trim, on the model](tsense_records.png)

## Layout

The core is drawn in Magic (layout/, doc/layout.rst): a 15 × 15 common-centroid npn13G2 array for
Q1:Q8, the CTAT diode and leakage devices beside it, the mirrors and the bridge in interleaved
rows, and the two rppd resistors with dummy ends. It passes the kit's DRC and matches its
schematic in LVS (signoff/tsense_core.toml); its area is 0.118 mm².

![core layout](tsense_core_layout.png)

## Not covered

The sensor has no VALID output (design-review fault D1; its rows stand in signoff/pending as not
built), and doc/design_notes.rst records the circuits tried for it. A dead sensor reads as the
null temperature, so a supervisor that must detect one needs a check of its own (a second reading
after a change of trim code moves by about 1.3 °C a step in a live sensor). The start-up and
power-down cells are simulated as schematics. The kit models npn13G2 up to 125 °C, so
everything from 125 to 150 °C is extrapolated. Noise, the effect of the power stages' heat
gradient and ageing are not simulated. The list of open items is signoff/pending.
