* load of the outputs, bench instruments and start hints for a tsense instance xdut on vdd

* 10 kOhm to 1.2 V in parallel with 10 pF on each output
VLOAD vl 0 1.2
RLP outp vl 10k
CLP outp vl 10p
RLN outn vl 10k
CLN outn vl 10p

* instruments on gates only: a copy of I_P, and the OTA window edges (VBE plus a PMOS input
* threshold, the load mirror's gate less an NMOS threshold)
XIP ipa xdut.pg_p vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XIPC ipb xdut.vpc ipa vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
VIP ipb 0 1
IWH 0 wh 20n
XWH 0 xdut.vbe wh vdd sg13_hv_pmos w=8u l=40u ng=1 m=1
IWL vdd wl 20n
XWL wl wl 0 0 sg13_hv_nmos w=40u l=24u ng=4 m=1

.nodeset v(xdut.pg_p)=1.9 v(xdut.pg_c)=1.85 v(xdut.vb)=0.6 v(xdut.vcasn)=1.5 v(xdut.vpc)=1.1
+ v(xdut.vnc)=1.2 v(xdut.gate)=0.6 v(xdut.otaout)=0.6 v(xdut.vbe)=0.63 v(xdut.tap)=0.63
+ v(xdut.det)=0 v(xdut.nref_p)=0.9 v(xdut.nref_c)=0.9 v(xdut.c8)=0.65
