* records of a VALID bench: the supply, EN, the output, VALID and what the liveness rules read

* The npn13G2 of the cascode bias stalls the step at zero current on some edges; 1 TOhm from
* every node to ground (pA) lets the run through. KLU, as in bench wakeup, for the self-heating
* units of the extracted core.
.options klu rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(outp) v(outn) v(valid) v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout)
+ v(xdut.mir) v(wh) v(wl) i(vip) @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
run
let idiff = (v(outp) - v(outn)) / 20e3
let kick = @n.xdut.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat = i(vip)
wrdata valid.dat v(vdd) v(en) idiff v(valid) v(xdut.xcore.e8) v(xdut.tap) v(xdut.vbe) v(xdut.otaout)
+ v(xdut.mir) v(wh) v(wl) kick iptat
.endc
