tsense CTAT loop gain: Tian probe between the power-down switch and the pass gate
.include ../spice/tsense_core.spice

* the top level of tsense, assembled here so the probe can break GATE
VDD vdd 0 {vdd}
VENS ens 0 {vdd}
REN ens en 1k
.param bit3=1 bit2=0 bit1=0 bit0=0
VT3 t3s 0 {bit3*vdd}
VT2 t2s 0 {bit2*vdd}
VT1 t1s 0 {bit1*vdd}
VT0 t0s 0 {bit0*vdd}
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k
Xcore vdd 0 enb pg_p pg_c vpc vnc vcasn vb c8 nb nref_p nref_c gate otaout mir vbe tap t3 t2 t1 t0 outp outn tsense_core
Xstartup vdd 0 pg_p pg_c vb vcasn nref_p nref_c enb gx det tsense_startup
Xpd vdd 0 en t3 t2 t1 t0 eni enb pg_p pg_c gx vpc vnc vcasn vb c8 nb nref_p nref_c otaout vbe tsense_pd
Vprobe gate gx dc 0 ac 1
Iprobe 0 gx dc 0 ac 0

VLOAD vl 0 1.2
RLP outp vl 10k
CLP outp vl 10p
RLN outn vl 10k
CLN outn vl 10p

* bench instruments on gates only: a copy of I_P and the OTA window edges
XIP ipa pg_p vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
XIPC ipb vpc ipa vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
VIP ipb 0 1
IWH 0 wh 20n
XWH 0 vbe wh vdd sg13_hv_pmos w=8u l=40u ng=1 m=1
IWL vdd wl 20n
XWL wl wl 0 0 sg13_hv_nmos w=40u l=24u ng=4 m=1

.nodeset v(pg_p)=1.9 v(pg_c)=1.85 v(vb)=0.6 v(vcasn)=1.5 v(vpc)=1.1 v(vnc)=1.2 v(gate)=0.6 v(gx)=0.6
+ v(otaout)=0.6 v(vbe)=0.63 v(tap)=0.63 v(det)=0 v(nref_p)=0.9 v(nref_c)=0.9 v(c8)=0.65

.control
set wr_singlescale
set wr_vecnames
* code 0
alterparam bit3=0
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
foreach t -40 55 150
  set temp=$t
  op
  let kick = @n.xstartup.xmk.nsg13_hv_nmos[ids]
  let iptat = i(vip)
  wrdata loop_op_0_{$t}.dat v(xcore.e8) v(tap) v(vbe) v(otaout) v(wh) v(mir) v(wl) kick iptat
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 100meg
  wrdata loop_v_0_{$t}.dat v(gx) i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 100meg
  wrdata loop_i_0_{$t}.dat v(gx) i(vprobe)
end
* code 8
alterparam bit3=1
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
foreach t -40 55 150
  set temp=$t
  op
  let kick = @n.xstartup.xmk.nsg13_hv_nmos[ids]
  let iptat = i(vip)
  wrdata loop_op_8_{$t}.dat v(xcore.e8) v(tap) v(vbe) v(otaout) v(wh) v(mir) v(wl) kick iptat
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 100meg
  wrdata loop_v_8_{$t}.dat v(gx) i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 100meg
  wrdata loop_i_8_{$t}.dat v(gx) i(vprobe)
end
* code 15
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
foreach t -40 55 150
  set temp=$t
  op
  let kick = @n.xstartup.xmk.nsg13_hv_nmos[ids]
  let iptat = i(vip)
  wrdata loop_op_15_{$t}.dat v(xcore.e8) v(tap) v(vbe) v(otaout) v(wh) v(mir) v(wl) kick iptat
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 100meg
  wrdata loop_v_15_{$t}.dat v(gx) i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 100meg
  wrdata loop_i_15_{$t}.dat v(gx) i(vprobe)
end
.endc
