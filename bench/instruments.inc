* instruments on gates only of a tsense instance xdut on vdd: a copy of I_P, and the OTA window
* edges (VBE plus a PMOS input threshold, the load mirror's gate less an NMOS threshold)
XIP ipa xdut.pg_p vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XIPC ipb xdut.vpc ipa vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
VIP ipb 0 1
IWH 0 wh 20n
XWH 0 xdut.vbe wh vdd sg13_hv_pmos w=8u l=40u ng=1 m=1
IWL vdd wl 20n
XWL wl wl 0 0 sg13_hv_nmos w=40u l=24u ng=4 m=1
