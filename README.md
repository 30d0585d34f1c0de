# tsense

tsense is an on-die temperature sensor IP for an automotive smart-power chip on IHP SG13G2, designed
at transistor level on sg13_hv devices. It subtracts a CTAT current from a PTAT current, nulled near
50 °C, and multiplies the difference by ten, so its differential output current is zero at about
50 °C and changes by about 118 nA/°C from -40 to 150 °C. It runs from one 3.0 to 3.6 V supply, wakes
within 12 µs of EN (core extracted), and draws under 0.1 µA when off with TRIM at its default, even
at 150 °C. It has no VALID output, so the supervisor reads it 20 µs after EN or after the supply
returns. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
           EN ──► tsense_pd: Schmitt buffer, weak pulls, parking switches ──► ENI, ENB, parked nets
                                                                                   │
 tsense_startup: npn sense of Q1, kick on PG_P, boost ◄──────────── DET ──────────┤
        │ kick                                                                     │
        ▼                                                                          │
 tsense_ptat: Q1 (25 npn13G2) : Q8 (200) over R_PTAT, cascoded PMOS mirror ── PG_P ┼──────────┐
        │ copies of I_P: CTAT diode bias, OTA tail, cascode biases                 │          │
        ▼                                                                          │          ▼
 tsense_vbe2i: diode npn13G2 ─ VBE     master PMOS (PG_C) ─ pass PMOS ─ R_CTAT taps ◄ TRIM   tsense_bridge:
                     │                        ▲ pass gate          │ tap                     ×10 mirrors
                     └──► tsense_ota (5T) ────┘ (via the pd switch)◄┘                         OUTP = 10 I_P - 10 I_C
                                              PG_C ────────────────────────────────────────► OUTN = 10 I_C - 10 I_P
```

tsense_ctat is the OTA with tsense_vbe2i, tsense_core is tsense_ptat, tsense_ctat and tsense_bridge
(the drawn part), and tsense is the core with tsense_startup and tsense_pd. The six leaf cells
are xschem schematics in xschem/: tsense_startup and tsense_pd are drawn by hand, and the four core
leaves are generated from the device tables in xschem/draw.py. The three upper levels are
hand-written SPICE in spice/.

## Results

Figures are from one `signoff run signoff/tsense.toml` of this circuit (revision f916cdb) and one
`signoff run signoff/tsense_crossings.toml`, the same runs that CI makes. Every bench of the
sensor simulates the core as drawn, extracted from its layout with its capacitance, together with
the start-up and power-down cells as schematics ("core extracted" below; signoff's own table calls
this "met on the schematic", since those two cells have no layout). "worst" is over the three
corners: ss_cold (ss, 3.0 V, -40 °C, passives and bipolars wcs), tt (3.3 V, 27 °C) and ff_hot (ff,
3.6 V, 150 °C, bcs).

| row | limit | result | view |
|---|---|---|---|
| slope | 80 to 160 nA/°C, every corner | 105.8 to 131.2 nA/°C | core extracted |
| core slope (own row, tsense_core.toml) | 80 to 160 nA/°C, every corner | 106.0 to 131.3 nA/°C (CI run of f916cdb) | extracted core alone |
| null, untrimmed | 30 to 70 °C, every corner | 48.8 to 52.1 °C | core extracted |
| linearity | ≤ 3 °C, every corner | 0.57 °C worst | core extracted |
| CTAT loop phase margin | ≥ 55°, every corner, -40 to 150 °C, 3 codes | 60.8° worst | core extracted |
| wake-up | ≤ 20 µs at ss_cold | 9.7 µs | core extracted |
| wake-up at every corner and crossing | within 100 nA of the settled output | 9.3 to 10.7 µs at the corners, 8.0 to 11.4 µs at the crossings (doc/crossings.rst) | core extracted |
| supply shift | ≤ 1.5 °C at tt | 0.31 °C | core extracted |
| enabled current | ≤ 120 µA at tt, 27 °C | 61 µA | core extracted |
| npn13G2 VCE, enabled / off and waking / supply ramps and dip (own row) | ≤ 1.5 V | 0.77 / 1.11 / 1.23 V worst; 1.41 and 1.30 V at ff, 3.6 V, -40 °C. The VCE figures are without wire load on the start-up and power-down cells: wire capacitance on DET and ENB raises the wake-up peak of RTOP at ff, 3.6 V, -40 °C, and as much on DET as on a net between the blocks brings it to the 1.5 V limit, so those two nets must be kept short when the cells are drawn | core extracted |
| supply rejection, VDD to I_diff, 1 kHz to 10 MHz (own row) | ≤ 2 µA/V at tt | 1.67 µA/V | core extracted |
| PTAT start-up after supply ramps | ≥ 1 µA | 1.35 µA worst | core extracted |
| off current, stretch | ≤ 1 µA at 150 °C | 0.040 to 0.071 µA with EN low and TRIM at 1000, driven or open, mostly the pulls' bias; each TRIM pin held against its pull adds that pull's current (weak pull current row) | core extracted |
| null spread, stretch | sigma ≤ 2.667 °C, 40 samples | 2.06 °C | core extracted |
| weak pull current (own row) | ≤ 50 nA, every corner, -40 to 150 °C | 34.3 nA worst (ff_hot corner at -40 °C) | core extracted |
| EN and TRIM open on 1 µs and 10 µs supply ramps (own rows) | abs(I_diff) ≤ 100 nA once VDD passes 1.5 V, supply current ≤ 1 µA from 5 µs after the ramp, open TRIM pins within 10 % of their rest rails, every corner | 9.9 nA, 0.111 µA, 6.3 % worst | core extracted |
| VALID delay and output error while VALID is high (own rows, pending) | ≤ 20 µs and ≤ 100 nA, every corner | not built: the pin is removed | |
| trim steps (own row) | each 0.8 to 1.8 °C, higher code lowers the null | 1.19 to 1.32 °C | core extracted |
| crossings (tsense_crossings.toml, six corners) | slope, null, linearity, phase margin | all met: 105.8 to 131.2 nA/°C, 47.2 to 53.6 °C, 0.57 °C, 60.6° | core extracted |
| model agreement (Verilog-A model against the transistors) | ≤ 0.5 °C at tt | 0.063 °C | model against core extracted |

The drawn core passes the kit's DRC and matches its schematic in LVS (signoff/tsense_core.toml,
doc/layout.rst). signoff/pending lists what is not met or not built: VALID's own rows, not built since
the pin was removed (design-review fault D1, doc/design_notes.rst), the hv MOS longer than the
kit's PCell form allows, the 1.4 V aim for the wake-up VCE at ff, 3.6 V, -40 °C, and two crossing
wake-up runs that give no figures. Four faults are planted and caught: the
bridge's PTAT side fed from PG_C and its CTAT side from PG_P (model_agree, since the model fitted
from block runs keeps its sign), the OTA's inputs swapped (ctat_pm), TRIM[0] and TRIM[2] exchanged
in the tap tree (trim_step_low), each drawn in the schematic and the layout alike, and one outer Q8
emitter on Q1's net in the layout only (lvs).

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, OpenVAF and
`signoff` installed, each of these commands does its own set-up (Python packages from requirements.txt, leaf
netlists from the schematics):

    make transfer      # the sensor's main job: the tt transfer curve, printed, and plotted to build/transfer.png
    make test          # the tests (the command CI runs)

`signoff` is the project's sign-off tool and is required. `signoff run signoff/tsense.toml` judges
every row of the specification; only a last line of `SIGNOFF PASS` is signed off. CI (`.ci/run`) runs
`make test` and `make transfer`, then `signoff run` on each configuration in signoff/, then prints
signoff/pending; on an 8-core machine the whole run took 73 minutes (revision f916cdb).

Other targets: `make layout` draws the core into build/layout/tsense_core.gds (Magic, the scripts
in layout/); `make model` compiles the Verilog-A model into build/model/tsense.osdi (OpenVAF);
`make plots` redraws the datasheet curves from the last `signoff run`; `make crossings` runs the
shortest benches at the crossings of the ranges (doc/crossings.rst); `make records` makes the long
records on the model (about 25 minutes, doc/records.rst) and `make records-doc` rewrites that page
from the runs already made; `make model-transient` compares the model with the transistors on the
wake-up and a supply dip at three corners (about 20 minutes, doc/model.rst).

## Files

| folder | holds |
|---|---|
| xschem/ | leaf schematics, and draw.py, the generator of the four core leaves |
| spice/ | tsense_ctat, tsense_core, tsense |
| bench/ | ngspice decks and their Python post scripts |
| meas/ | measurements: fits, settling, loop gain, liveness rules, the model's parameter fit |
| model/ | tsense.va, the Verilog-A model |
| layout/ | Magic Tcl scripts of the drawn core |
| records/ | the configuration of the long records, kept out of CI |
| signoff/ | tsense.toml, the locked limits copy, pending |
| tests/ | pytest, tests/cases (our inputs), tests/faults (planted bugs) |
| tools/ | transfer, plots, crossing runs and long records |
| doc/ | datasheet, model, layout, design review, design notes, mismatch, crossing and long records, plots |
