* tsense_ctat: VBE copied onto R_CTAT by the OTA and the pass PMOS
.subckt tsense_ctat VDD VSS PG_P VPC PG_C GATE OTAOUT MIR VBE TAP TRIM3 TRIM2 TRIM1 TRIM0 RTOP
* the tap is the non-inverting input: a high tap raises the pass gate
Xota VDD VSS PG_P TAP VBE OTAOUT MIR tsense_ota
Xvbe2i VDD VSS PG_P VPC PG_C GATE VBE TAP TRIM3 TRIM2 TRIM1 TRIM0 RTOP tsense_vbe2i
.ends tsense_ctat
