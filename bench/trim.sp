tsense trim: the null at each of the 16 codes and with the TRIM pins open
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc
.include hints.inc

VDD vdd 0 {vdd}
REN vdd en 1k
* TRIM driven through 1 kOhm, or left open through 1 TOhm
.param bit3=1 bit2=0 bit1=0 bit0=0 rtrim=1k
VT3 t3s 0 {bit3*vdd}
RT3 t3s t3 {rtrim}
VT2 t2s 0 {bit2*vdd}
RT2 t2s t2 {rtrim}
VT1 t1s 0 {bit1*vdd}
RT1 t1s t1 {rtrim}
VT0 t0s 0 {bit0*vdd}
RT0 t0s t0 {rtrim}
Xdut vdd 0 en t3 t2 t1 t0 outp outn tsense

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl)
+ i(vip) @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
* code 0
alterparam bit3=0
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_0.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 1
alterparam bit3=0
alterparam bit2=0
alterparam bit1=0
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_1.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 2
alterparam bit3=0
alterparam bit2=0
alterparam bit1=1
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_2.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 3
alterparam bit3=0
alterparam bit2=0
alterparam bit1=1
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_3.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 4
alterparam bit3=0
alterparam bit2=1
alterparam bit1=0
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_4.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 5
alterparam bit3=0
alterparam bit2=1
alterparam bit1=0
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_5.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 6
alterparam bit3=0
alterparam bit2=1
alterparam bit1=1
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_6.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 7
alterparam bit3=0
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_7.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 8
alterparam bit3=1
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_8.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 9
alterparam bit3=1
alterparam bit2=0
alterparam bit1=0
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_9.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 10
alterparam bit3=1
alterparam bit2=0
alterparam bit1=1
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_10.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 11
alterparam bit3=1
alterparam bit2=0
alterparam bit1=1
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_11.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 12
alterparam bit3=1
alterparam bit2=1
alterparam bit1=0
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_12.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 13
alterparam bit3=1
alterparam bit2=1
alterparam bit1=0
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_13.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 14
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_14.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* code 15
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_15.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
* pins open
alterparam rtrim=1e12
alterparam bit3=0
reset
dc temp 20 80 5
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata trim_open.dat idiff v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout) v(xdut.mir) v(wh) v(wl) kick iptat
.endc
