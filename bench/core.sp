tsense_core alone over temperature: enabled as the power-down cell leaves it, code 1000, outputs into their load
.include ../spice/tsense_core.spice

VDD vdd 0 {vdd}
VENB enbs 0 0
RENB enbs enb 1k
VTRIM trimhi 0 {vdd}
RT3 trimhi t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k

* The power-down cell's series switch joins OTAOUT to GATE when enabled; here they are one net.
Xcore vdd 0 enb pg_p pg_c vpc vnc vcasn vb c8 nb nref_p nref_c gate gate mir vbe tap t3 t2 t1 t0 outp outn tsense_core

VLOAD vl 0 1.2
RLP outp vl 10k
CLP outp vl 10p
RLN outn vl 10k
CLN outn vl 10p

* OTA window edges, instruments on gates only
IWH 0 wh 20n
XWH 0 vbe wh vdd sg13_hv_pmos w=8u l=40u ng=1 m=1
IWL vdd wl 20n
XWL wl wl 0 0 sg13_hv_nmos w=40u l=24u ng=4 m=1

* Without the start-up cell the DC solution is steered to the live state; the post checks it.
.nodeset v(pg_p)=1.9 v(pg_c)=1.85 v(vb)=0.6 v(vcasn)=1.5 v(vpc)=1.1 v(vnc)=1.2 v(gate)=0.6
+ v(vbe)=0.63 v(tap)=0.63 v(nref_p)=0.9 v(nref_c)=0.9 v(c8)=0.65

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xcore.e8) v(tap) v(vbe) v(gate) v(mir) v(wh) v(wl)
dc temp -40 150 5
let idiff = (v(outp) - v(outn)) / 20e3
let vrptat = v(xcore.e8)
wrdata core.dat idiff vrptat v(tap) v(vbe) v(gate) v(mir) v(wh) v(wl)
.endc
