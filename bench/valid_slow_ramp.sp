tsense VALID on a supply ramp from 0 V in 1 ms with EN tied to the supply
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc

VDD vdd 0 PWL(0 0 1m {vdd})
REN vdd en 1k
Xdut vdd 0 en vdd 0 0 0 outp outn valid tsense
* The supply starts at 0 V, so the run starts from all nodes at 0 V instead of an operating point.
.tran 0.2u 1.1m uic

.include valid.inc
