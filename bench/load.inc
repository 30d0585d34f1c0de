* load of a tsense instance: 10 kOhm to 1.2 V in parallel with 10 pF on each output
VLOAD vl 0 1.2
RLP outp vl 10k
CLP outp vl 10p
RLN outn vl 10k
CLN outn vl 10p
