* tsense_core: PTAT cell, CTAT cell and the x10 crossing bridge (the drawn part)
.include tsense_ctat.spice
.subckt tsense_core VDD VSS ENB PG_P PG_C VPC VNC VCASN VB C8 NB NREF_P NREF_C
+ GATE OTAOUT MIR VBE TAP TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN
* E8 (the top of R_PTAT) and RTOP (the top of R_CTAT) are named at this level, so that a bench
* reads them under one name on the schematic and on the extracted core
Xptat VDD VSS PG_P VPC VCASN VB C8 NB E8 tsense_ptat
Xctat VDD VSS PG_P VPC PG_C GATE OTAOUT MIR VBE TAP TRIM3 TRIM2 TRIM1 TRIM0 RTOP tsense_ctat
Xbridge VDD VSS PG_P PG_C VPC VNC ENB NREF_P NREF_C OUTP OUTN tsense_bridge
.ends tsense_core
