tsense model, block runs on the core: PTAT current, CTAT diode, R_CTAT at every code
.include "${header}"
.include "${netlist}"

* the core enabled as the power-down cell leaves it, OTA output joined to the pass gate
VDD vdd 0 {vdd}
VENB enb 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
Xcore vdd 0 enb pg_p pg_c vpc vnc vcasn vb c8 nb nref_p nref_c gate gate mir vbe tap t3 t2 t1 t0 outp outn tsense_core
VOP outp 0 1.2
VON outn 0 1.2

* The start-up cell stays on, as the sensor connects it: its sensing npn units saturate once
* the core runs and draw base current from VB, which lowers I_P by about 0.1 %.
${startup}

* unit copies of the PTAT and CTAT masters, drains held at 1 V
XIP ipa pg_p vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XIPC ipb vpc ipa vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
VIP ipb 0 1
XIC ica pg_c vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XICC icb vpc ica vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
VIC icb 0 1

* OTA window edges, instruments on gates only
IWH 0 wh 20n
XWH 0 vbe wh vdd sg13_hv_pmos w=8u l=40u ng=1 m=1
IWL vdd wl 20n
XWL wl wl 0 0 sg13_hv_nmos w=40u l=24u ng=4 m=1

* VBE forced through RF for the resistor runs; 1 TOhm leaves the diode free
VF vf 0 0.5
RF vf vbe 1

* The DC solution is steered to the live state; bench/model.py checks it.
.nodeset v(pg_p)=1.9 v(pg_c)=1.85 v(vb)=0.6 v(vcasn)=1.5 v(vpc)=1.1 v(vnc)=1.2 v(gate)=0.6
+ v(vbe)=0.63 v(tap)=0.63 v(nref_p)=0.9 v(nref_c)=0.9 v(c8)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vip) i(vic) v(xcore.e8) v(vbe) v(tap) v(gate) v(mir) v(wh) v(wl) @n.xstartup.xmk.nsg13_hv_nmos[ids]

* R_CTAT at every code, at the corner's temperature: VBE forced to 0.5 and 0.6 V
${codes}

* R_CTAT over temperature at code 1000
alter vt3 dc=${vdd}
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
alter vf dc=0.5
dc temp -40 150 10
wrdata rctat_low.dat i(vic) v(tap) v(gate) v(mir) v(wh) v(wl)
alter vf dc=0.6
dc temp -40 150 10
wrdata rctat_high.dat i(vic) v(tap) v(gate) v(mir) v(wh) v(wl)

* PTAT current and CTAT diode with the loop free
alter rf resistance=1e12
dc temp -40 150 5
let vrptat = v(xcore.e8)
let kick = @n.xstartup.xmk.nsg13_hv_nmos[ids]
wrdata core.dat i(vip) i(vic) vrptat v(vbe) v(tap) v(gate) v(mir) v(wh) v(wl) kick
.endc
.end
