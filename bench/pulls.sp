tsense weak pulls: each pin held at the level opposite its pull, -40 to 150 C
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc
.include hints.inc

* EN and TRIM2..0 at VDD against their pull-downs, TRIM3 at VSS against its pull-up, each from its
* own source, so that its current is the pull's alone (the pins meet gates and their pulls only)
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VT3 t3 0 0
VT2 t2 0 {vdd}
VT1 t1 0 {vdd}
VT0 t0 0 {vdd}
Xdut vdd 0 en t3 t2 t1 t0 outp outn tsense

.control
set wr_singlescale
set wr_vecnames
save i(ven) i(vt3) i(vt2) i(vt1) i(vt0)
dc temp -40 150 10
let pull_en = -i(ven)
let pull_trim3 = i(vt3)
let pull_trim2 = -i(vt2)
let pull_trim1 = -i(vt1)
let pull_trim0 = -i(vt0)
wrdata pulls.dat pull_en pull_trim3 pull_trim2 pull_trim1 pull_trim0
.endc
