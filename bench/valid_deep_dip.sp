tsense VALID on supply dips from the corner's supply to 2.0 V for 5 us, with 1 us and then 10 us edges, EN tied to the supply
.include ../spice/tsense.spice
.include load.inc
.include instruments.inc

VDD vdd 0 PWL(0 0 1u {vdd} 60u {vdd} 61u 2.0 66u 2.0 67u {vdd} 120u {vdd} 130u 2.0 135u 2.0 145u {vdd})
REN vdd en 1k
Xdut vdd 0 en vdd 0 0 0 outp outn valid tsense
* The supply starts at 0 V, so the run starts from all nodes at 0 V instead of an operating point.
.tran 0.1u 220u uic

.include valid.inc
