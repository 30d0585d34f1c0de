tsense model, block run on the core: the bridge driven by both masters at one bench current
.include "${header}"
.include "${netlist}"

VDD vdd 0 {vdd}
VENB enb 0 0
VT3 t3 0 {vdd}
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
Xcore vdd 0 enb pg_p pg_c vpc vnc vcasn vb c8 nb nref_p nref_c gate otaout mir vbe tap t3 t2 t1 t0 outp outn tsense_core

* The PTAT pair is held off (VB at VSS) and the pass PMOS off (gate at VDD), so the two masters
* are plain diodes. They are joined and share the bench current, so every bridge input carries
* the same current and the run does not depend on which master feeds which side.
VB vb 0 0
VG gate 0 {vdd}
VJOIN pg_p pg_c 0
IREF pg_c 0 ${iref2}

* NMOS references to VSS through RNP and RNC for the source-only run
RNP nref_p 0 1e12
RNC nref_c 0 1e12
VOP outp 0 1.2
VON outn 0 1.2

* unit copy of the masters, drain held at 1 V
XIP ipa pg_p vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XIPC ipb vpc ipa vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
VIP ipb 0 1

.nodeset v(pg_p)=1.9 v(vcasn)=1.5 v(vpc)=1.1 v(vnc)=1.2 v(nref_p)=0.9 v(nref_c)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vip) i(vop) i(von)

* source minus sink at 1.2 V, then at 1.3 V for the output conductance
dc temp -40 150 10
wrdata bridge_net.dat i(vip) i(vop) i(von)
alter vop dc=1.3
alter von dc=1.3
dc temp -40 150 10
wrdata bridge_net_high.dat i(vip) i(vop) i(von)

* sources alone: the NMOS references held at VSS
alter vop dc=1.2
alter von dc=1.2
alter rnp resistance=1
alter rnc resistance=1
dc temp -40 150 10
wrdata bridge_source.dat i(vip) i(vop) i(von)
.endc
.end
