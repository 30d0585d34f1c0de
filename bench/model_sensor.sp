tsense model against the transistors: the bench of tempco, EN high, TRIM pins open
.include "${header}"
${cells}

VDD vdd 0 {vdd}
VENS ens 0 {vdd}
REN ens en 1k

.include "${bench}/load.inc"

${sensor}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) ${saves}
dc temp -40 150 5
let idiff = (v(outp) - v(outn)) / 20e3
${lets}
wrdata ${data} idiff ${vectors}
.endc
.end
