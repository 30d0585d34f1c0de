tsense transfer over temperature: EN high, TRIM pins open, outputs into their load
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc
.include hints.inc

VDD vdd 0 {vdd}
VENS ens 0 {vdd}
REN ens en 1k
Xdut vdd 0 en t3 t2 t1 t0 outp outn tsense

* bridge headroom: a replica of each output stack (mirror device, then its cascode with the
* drain on a rail) at the bridge's gate voltages gives each device's VDSAT and the node between the
* two (ha1, ha2, hb5, hb6 stand for the bridge's a1, a2, b5, b6) at the same bias; no instrument
* current flows in the bridge, and no probe reaches inside the core, so the extracted core reads
* the same way
XHR1 ha1 xdut.pg_p vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XHR2 0 xdut.vpc ha1 vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XHR3 ha2 xdut.pg_c vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XHR4 0 xdut.vpc ha2 vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XHR5 hb5 xdut.nref_c 0 0 sg13_hv_nmos w=8u l=16u ng=1 m=1
XHR6 vdd xdut.vnc hb5 0 sg13_hv_nmos w=12u l=2u ng=1 m=1
XHR7 hb6 xdut.nref_p 0 0 sg13_hv_nmos w=8u l=16u ng=1 m=1
XHR8 vdd xdut.vnc hb6 0 sg13_hv_nmos w=12u l=2u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.e8) v(xdut.vb) v(xdut.c8) v(xdut.tap) v(xdut.vbe)
+ v(xdut.otaout) v(xdut.mir) v(wh) v(wl) v(xdut.nb) v(xdut.xstartup.cs)
+ v(xdut.xcore.rtop) i(vip) @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids] v(vdd)
+ v(ha1) v(ha2) v(hb5) v(hb6)
+ @n.xhr1.nsg13_hv_pmos[vdss] @n.xhr2.nsg13_hv_pmos[vdss] @n.xhr3.nsg13_hv_pmos[vdss] @n.xhr4.nsg13_hv_pmos[vdss]
+ @n.xhr5.nsg13_hv_nmos[vdss] @n.xhr6.nsg13_hv_nmos[vdss] @n.xhr7.nsg13_hv_nmos[vdss] @n.xhr8.nsg13_hv_nmos[vdss]
dc temp -40 150 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
let vce_q8 = v(xdut.c8) - v(xdut.xcore.e8)
let vdsat1 = abs(@n.xhr1.nsg13_hv_pmos[vdss])
let vdsat2 = abs(@n.xhr2.nsg13_hv_pmos[vdss])
let vdsat3 = abs(@n.xhr3.nsg13_hv_pmos[vdss])
let vdsat4 = abs(@n.xhr4.nsg13_hv_pmos[vdss])
let hr1 = v(vdd) - v(ha1) - vdsat1
let hr2 = v(ha1) - v(outp) - vdsat2
let hr3 = v(vdd) - v(ha2) - vdsat3
let hr4 = v(ha2) - v(outn) - vdsat4
let hr5 = v(hb5) - @n.xhr5.nsg13_hv_nmos[vdss]
let hr6 = v(outp) - v(hb5) - @n.xhr6.nsg13_hv_nmos[vdss]
let hr7 = v(hb6) - @n.xhr7.nsg13_hv_nmos[vdss]
let hr8 = v(outn) - v(hb6) - @n.xhr8.nsg13_hv_nmos[vdss]
wrdata tempco.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(wh) v(xdut.mir) v(wl)
+ kick iptat vce_q8 v(xdut.vb) v(xdut.nb) v(xdut.xstartup.cs) v(xdut.xcore.rtop)
+ hr1 hr2 hr3 hr4 hr5 hr6 hr7 hr8
.endc
