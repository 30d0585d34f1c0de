tsense supply sensitivity: VDD from 3.0 to 3.6 V, and the slope around the corner temperature
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc
.include hints.inc

VDD vdd 0 {vdd}
REN vdd en 1k
RT3 vdd t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k
Xdut vdd 0 en t3 t2 t1 t0 outp outn tsense

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl)
+ i(vip) @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
dc vdd 3.0 3.6 0.05
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata supply_vdd.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
dc temp -40 150 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata supply_temp.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
.endc
