tsense supply rejection: VDD to I_diff from 1 kHz to 10 MHz, and 50 mV of ripple at 100 kHz
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc
.include hints.inc

.param ripple=0
VDD vdd 0 DC {vdd} AC 1 SIN({vdd} {ripple} 100k)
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
op
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata psrr_op.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
ac dec 20 1k 10meg
let hdiff = (v(outp) - v(outn)) / 20e3
wrdata psrr_ac.dat hdiff
alterparam ripple=0.05
reset
tran 20n 150u
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata psrr_tran.dat idiff v(vdd) v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
.endc
