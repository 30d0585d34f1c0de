tsense VALID on an enable window: EN on after a long off time, and again after 1 us off
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc

VDD vdd 0 {vdd}
VENS ens 0 PWL(0 0 10u 0 10.01u {vdd} 70u {vdd} 70.01u 0 71u 0 71.01u {vdd})
REN ens en 1k
Xdut vdd 0 en vdd 0 0 0 outp outn valid tsense
.tran 0.1u 150u

.include valid.inc
