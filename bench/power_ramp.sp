tsense with EN and TRIM open on supply ramps from 0 V in 1 us and in 10 us
.include ../spice/tsense.spice

* one instance a ramp, every pin left to the weak pulls
VFAST vdd_fast 0 PWL(0 0 1u {vdd})
Xfast vdd_fast 0 en_fast t3_fast t2_fast t1_fast t0_fast outp_fast outn_fast tsense
VSLOW vdd_slow 0 PWL(0 0 10u {vdd})
Xslow vdd_slow 0 en_slow t3_slow t2_slow t1_slow t0_slow outp_slow outn_slow tsense

* loads
VLOAD vl 0 1.2
RLPF outp_fast vl 10k
CLPF outp_fast vl 10p
RLNF outn_fast vl 10k
CLNF outn_fast vl 10p
RLPS outp_slow vl 10k
CLPS outp_slow vl 10p
RLNS outn_slow vl 10k
CLNS outn_slow vl 10p

* EN is left open until 50 us, then driven to the supply through 1 kOhm, so that each instance is
* shown live at the end of the run. The drive is bench equipment: a conductance that is exactly 0
* before 50 us and steps to 1 mS in 10 ns, as EN's edge in bench wakeup. A 1 us step stalled the
* run at ss_cold on the parked VBE node.
VWAKE wake 0 PWL(0 0 50u 0 50.01u 1)
BFAST vdd_fast en_fast I = v(wake) * (v(vdd_fast) - v(en_fast)) / 1k
BSLOW vdd_slow en_slow I = v(wake) * (v(vdd_slow) - v(en_slow)) / 1k

* liveness instruments on gates only, fed from their own source so that VFAST and VSLOW measure
* the sensors alone: a copy of I_P and the OTA window edges of each instance. Their source ramps
* too, since a uic start with it at full supply forward-biases their junctions.
VINST vinst 0 PWL(0 0 1u {vdd})
XIPF ipaf xfast.pg_p vinst vinst sg13_hv_pmos w=4u l=16u ng=1 m=1
XIPCF ipbf xfast.vpc ipaf vinst sg13_hv_pmos w=4u l=2u ng=1 m=1
VIPF ipbf 0 1
IWHF 0 whf 20n
XWHF 0 xfast.vbe whf vinst sg13_hv_pmos w=8u l=40u ng=1 m=1
IWLF vinst wlf 20n
XWLF wlf wlf 0 0 sg13_hv_nmos w=40u l=24u ng=4 m=1
XIPS ipas xslow.pg_p vinst vinst sg13_hv_pmos w=4u l=16u ng=1 m=1
XIPCS ipbs xslow.vpc ipas vinst sg13_hv_pmos w=4u l=2u ng=1 m=1
VIPS ipbs 0 1
IWHS 0 whs 20n
XWHS 0 xslow.vbe whs vinst sg13_hv_pmos w=8u l=40u ng=1 m=1
IWLS vinst wls 20n
XWLS wls wls 0 0 sg13_hv_nmos w=40u l=24u ng=4 m=1

* The supplies start at 0 V, so the run starts from all nodes at 0 V instead of an operating
* point. KLU and 1 TOhm from every node to ground, as in bench wakeup, carry the extracted
* core's npn13G2 through the steps where they stall at zero current.
.options klu rshunt=1e12
.tran 20n 80u uic

.control
set wr_singlescale
set wr_vecnames
save i(vfast) i(vslow) i(vipf) i(vips) v(whf) v(wlf) v(whs) v(wls)
+ v(vdd_fast) v(en_fast) v(t3_fast) v(t2_fast) v(t1_fast) v(t0_fast) v(outp_fast) v(outn_fast)
+ v(vdd_slow) v(en_slow) v(t3_slow) v(t2_slow) v(t1_slow) v(t0_slow) v(outp_slow) v(outn_slow)
+ v(xfast.xcore.e8) v(xfast.tap) v(xfast.vbe) v(xfast.otaout) v(xfast.mir)
+ v(xslow.xcore.e8) v(xslow.tap) v(xslow.vbe) v(xslow.otaout) v(xslow.mir)
+ @n.xfast.xstartup.xmk.nsg13_hv_nmos[ids] @n.xslow.xstartup.xmk.nsg13_hv_nmos[ids]
run
let idd_fast = -i(vfast)
let idd_slow = -i(vslow)
let idiff_fast = (v(outp_fast) - v(outn_fast)) / 20e3
let idiff_slow = (v(outp_slow) - v(outn_slow)) / 20e3
let kick_fast = @n.xfast.xstartup.xmk.nsg13_hv_nmos[ids]
let kick_slow = @n.xslow.xstartup.xmk.nsg13_hv_nmos[ids]
let iptat_fast = i(vipf)
let iptat_slow = i(vips)
wrdata power_ramp.dat v(vdd_fast) idd_fast v(en_fast) v(t3_fast) v(t2_fast) v(t1_fast) v(t0_fast)
+ idiff_fast v(xfast.xcore.e8) v(xfast.tap) v(xfast.vbe) v(xfast.otaout) v(xfast.mir)
+ v(whf) v(wlf) kick_fast iptat_fast
+ v(vdd_slow) idd_slow v(en_slow) v(t3_slow) v(t2_slow) v(t1_slow) v(t0_slow)
+ idiff_slow v(xslow.xcore.e8) v(xslow.tap) v(xslow.vbe) v(xslow.otaout) v(xslow.mir)
+ v(whs) v(wls) kick_slow iptat_slow
.endc
