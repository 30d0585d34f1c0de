* tsense: core, start-up and power-down
.include tsense_core.spice
.subckt tsense VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN
Xcore VDD VSS ENB PG_P PG_C VPC VNC VCASN VB C8 NB NREF_P NREF_C
+ GATE OTAOUT MIR VBE TAP TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN tsense_core
Xstartup VDD VSS PG_P PG_C VB VCASN NREF_P NREF_C ENB GATE DET tsense_startup
Xpd VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 ENI ENB PG_P PG_C GATE
+ VPC VNC VCASN VB C8 NB NREF_P NREF_C OTAOUT VBE tsense_pd
.ends tsense
