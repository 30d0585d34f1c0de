* the output and the PTAT cell after an enable edge, typical models, for tests/test_no_kick.py
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.include {build}/tsense_ptat.spice
.include {build}/tsense_ota.spice
.include {build}/tsense_vbe2i.spice
.include {build}/tsense_bridge.spice
.include {build}/tsense_startup.spice
.include {build}/tsense_pd.spice
.include {spice}/tsense.spice
.options method=gear reltol=1e-4 itl4=200 trtol=1
VDD vdd 0 3.3
VENS ens 0 PWL(0 0 1u 0 1.01u 3.3)
REN ens en 1k
RT3 vdd t3 1k
Xdut vdd 0 en t3 0 0 0 outp outn tsense
VLOAD vl 0 1.2
RLP outp vl 10k
CLP outp vl 10p
RLN outn vl 10k
CLN outn vl 10p
.control
set num_threads=1
tran 20n 41u
let idiff_abs = abs(v(outp) - v(outn)) / 20e3
meas tran idiff_peak MAX idiff_abs FROM=1u TO=41u
meas tran idiff_end FIND idiff_abs AT=40u
meas tran vptat_end FIND v(xdut.xcore.e8) AT=40u
.endc
.end
