tsense model against the transistors in time: EN rising after a long off time, the supply from the corner's level to 2.0 V for 5 us with 1 us edges, then down to 1.8 V and back in 0.5 ms each
.include "${header}"
${cells}

VDD vdd 0 PWL(0 {vdd} 50u {vdd} 51u 2.0 56u 2.0 57u {vdd} 110u {vdd} 610u 1.8 1110u {vdd})
VENS ens 0 PWL(0 0 1u 0 1.01u {vdd})
REN ens en 1k

.include "${bench}/load.inc"

${sensor}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(outp) v(outn) ${saves}
tran 20n 1150u
let idiff = (v(outp) - v(outn)) / 20e3
${lets}
wrdata ${data} v(vdd) v(en) idiff ${vectors}
.endc
.end
