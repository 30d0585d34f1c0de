v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tsense_startup: start-up kick, VALID and pass-gate boost} -400 -640 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=PG_P}
C {iopin.sym} -400 -500 0 0 {name=p4 lab=PG_C}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VB}
C {iopin.sym} -400 -460 0 0 {name=p6 lab=VCASN}
C {iopin.sym} -400 -440 0 0 {name=p7 lab=NREF_P}
C {iopin.sym} -400 -420 0 0 {name=p8 lab=NREF_C}
C {iopin.sym} -400 -400 0 0 {name=p9 lab=ENB}
C {iopin.sym} -400 -380 0 0 {name=p10 lab=GATE}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=DET}
C {iopin.sym} -400 -340 0 0 {name=p12 lab=VALID}

T {start-up detector and kick} -100 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MWS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MW l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MNCS l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 40 0 0 {name=QS[3:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MLCS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -80 0 0 {name=MK l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no pull while parked} 100 -310 0 0 0.15 0.15 {}
T {0.3/100: strong while VCASN is low,} 100 -220 0 0 0.15 0.15 {}
T {about 40 nA once live} 100 -205 0 0 0.15 0.15 {}
T {keeps QS below 1.5 V} 100 -90 0 0 0.15 0.15 {}
T {4 units: senses Q1, 4/25 of I_P} 100 30 0 0 0.15 0.15 {}
T {parks the QS collector at VSS} 500 30 0 0 0.15 0.15 {}
T {0.3/4: kick above 5 uA,} 660 -100 0 0 0.15 0.15 {}
T {little leakage hot} 660 -85 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -360 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ENB}
C {lab_wire.sym} 20 -250 0 0 {name=l3 lab=SW}
C {lab_pin.sym} 20 -200 2 0 {name=l4 lab=VDD}
C {lab_pin.sym} -100 -140 0 0 {name=l5 lab=VCASN}
C {lab_wire.sym} 120 -140 0 0 {name=l6 lab=DET}
C {lab_pin.sym} 20 -80 2 0 {name=l7 lab=VSS}
C {lab_wire.sym} 210 -20 0 0 {name=l8 lab=CS}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 20 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 40 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 580 -140 2 0 {name=l12 lab=PG_P}
C {lab_pin.sym} 580 -20 0 0 {name=l13 lab=VSS}
N 20 -360 20 -330 {lab=VDD}
N 20 -330 20 -300 {lab=VDD}
N 20 -270 20 -250 {lab=SW}
N 20 -250 20 -230 {lab=SW}
N 20 -170 20 -140 {lab=DET}
N 20 -140 20 -110 {lab=DET}
N 20 -140 120 -140 {lab=DET}
N 120 -140 500 -140 {lab=DET}
N 500 -140 500 -80 {lab=DET}
N 500 -80 540 -80 {lab=DET}
N -20 -200 -60 -200 {lab=VCASN}
N -60 -200 -60 -140 {lab=VCASN}
N -60 -140 -60 -80 {lab=VCASN}
N -60 -80 -20 -80 {lab=VCASN}
N -100 -140 -60 -140 {lab=VCASN}
N 20 -50 20 -20 {lab=CS}
N 20 -20 20 10 {lab=CS}
N 20 -20 210 -20 {lab=CS}
N 210 -20 420 -20 {lab=CS}
N 420 -20 420 10 {lab=CS}
N 20 40 20 70 {lab=VSS}
N 20 70 20 100 {lab=VSS}
N 20 100 420 100 {lab=VSS}
N 420 40 420 70 {lab=VSS}
N 420 70 420 100 {lab=VSS}
N 580 -140 580 -110 {lab=PG_P}
N 580 -80 580 -50 {lab=VSS}
N 580 -50 580 -20 {lab=VSS}

T {branch-current comparators} 860 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MCV l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -160 0 0 {name=MCS1 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -60 0 0 {name=MCS2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 40 0 0 {name=MCS3 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -280 0 0 {name=MI_DETCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -180 0 0 {name=MI_DETCN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of I_C} 1060 -310 0 0 0.15 0.15 {}
T {three in series: I_P / 3} 1060 -170 0 0 0.15 0.15 {}
T {matched to MCS1} 1060 -70 0 0 0.15 0.15 {}
T {matched to MCS1} 1060 30 0 0 0.15 0.15 {}
T {inverter} 1400 -290 0 0 0.15 0.15 {}
T {inverter} 1400 -190 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -360 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 940 -300 0 0 {name=l15 lab=PG_C}
C {lab_wire.sym} 1120 -230 0 0 {name=l16 lab=DETC}
C {lab_pin.sym} 910 -160 0 0 {name=l17 lab=NREF_P}
C {lab_pin.sym} 980 -160 2 0 {name=l18 lab=VSS}
C {lab_wire.sym} 980 -110 0 0 {name=l19 lab=CS1}
C {lab_pin.sym} 980 -60 2 0 {name=l20 lab=VSS}
C {lab_wire.sym} 980 -10 0 0 {name=l21 lab=CS2}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1320 -340 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1380 -230 2 0 {name=l24 lab=DCB}
C {lab_pin.sym} 1320 -120 0 0 {name=l25 lab=VSS}
N 980 -360 980 -330 {lab=VDD}
N 980 -330 980 -300 {lab=VDD}
N 980 -270 980 -230 {lab=DETC}
N 980 -230 980 -190 {lab=DETC}
N 980 -230 1120 -230 {lab=DETC}
N 1120 -230 1260 -230 {lab=DETC}
N 980 -130 980 -110 {lab=CS1}
N 980 -110 980 -90 {lab=CS1}
N 980 -30 980 -10 {lab=CS2}
N 980 -10 980 10 {lab=CS2}
N 980 40 980 70 {lab=VSS}
N 980 70 980 100 {lab=VSS}
N 940 -160 910 -160 {lab=NREF_P}
N 910 -160 910 -60 {lab=NREF_P}
N 910 -60 910 40 {lab=NREF_P}
N 940 -60 910 -60 {lab=NREF_P}
N 940 40 910 40 {lab=NREF_P}
N 1280 -280 1260 -280 {lab=DETC}
N 1260 -280 1260 -230 {lab=DETC}
N 1260 -230 1260 -180 {lab=DETC}
N 1260 -180 1280 -180 {lab=DETC}
N 1320 -340 1320 -310 {lab=VDD}
N 1320 -310 1320 -280 {lab=VDD}
N 1320 -250 1320 -230 {lab=DCB}
N 1320 -230 1320 -210 {lab=DCB}
N 1320 -230 1380 -230 {lab=DCB}
N 1320 -180 1320 -150 {lab=VSS}
N 1320 -150 1320 -120 {lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=MPV l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MPS1 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 500 0 0 {name=MPS2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MPS3 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 280 0 0 {name=MI_DETPP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 380 0 0 {name=MI_DETPN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of I_P} 1060 250 0 0 0.15 0.15 {}
T {three in series: I_C / 3} 1060 390 0 0 0.15 0.15 {}
T {matched to MPS1} 1060 490 0 0 0.15 0.15 {}
T {matched to MPS1} 1060 590 0 0 0.15 0.15 {}
T {inverter} 1400 270 0 0 0.15 0.15 {}
T {inverter} 1400 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 940 260 0 0 {name=l27 lab=PG_P}
C {lab_wire.sym} 1120 330 0 0 {name=l28 lab=DETP}
C {lab_pin.sym} 910 400 0 0 {name=l29 lab=NREF_C}
C {lab_pin.sym} 980 400 2 0 {name=l30 lab=VSS}
C {lab_wire.sym} 980 450 0 0 {name=l31 lab=PS1}
C {lab_pin.sym} 980 500 2 0 {name=l32 lab=VSS}
C {lab_wire.sym} 980 550 0 0 {name=l33 lab=PS2}
C {lab_pin.sym} 980 660 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1320 220 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1380 330 2 0 {name=l36 lab=DPB}
C {lab_pin.sym} 1320 440 0 0 {name=l37 lab=VSS}
N 980 200 980 230 {lab=VDD}
N 980 230 980 260 {lab=VDD}
N 980 290 980 330 {lab=DETP}
N 980 330 980 370 {lab=DETP}
N 980 330 1120 330 {lab=DETP}
N 1120 330 1260 330 {lab=DETP}
N 980 430 980 450 {lab=PS1}
N 980 450 980 470 {lab=PS1}
N 980 530 980 550 {lab=PS2}
N 980 550 980 570 {lab=PS2}
N 980 600 980 630 {lab=VSS}
N 980 630 980 660 {lab=VSS}
N 940 400 910 400 {lab=NREF_C}
N 910 400 910 500 {lab=NREF_C}
N 910 500 910 600 {lab=NREF_C}
N 940 500 910 500 {lab=NREF_C}
N 940 600 910 600 {lab=NREF_C}
N 1280 280 1260 280 {lab=DETP}
N 1260 280 1260 330 {lab=DETP}
N 1260 330 1260 380 {lab=DETP}
N 1260 380 1280 380 {lab=DETP}
N 1320 220 1320 250 {lab=VDD}
N 1320 250 1320 280 {lab=VDD}
N 1320 310 1320 330 {lab=DPB}
N 1320 330 1320 350 {lab=DPB}
N 1320 330 1380 330 {lab=DPB}
N 1320 380 1320 410 {lab=VSS}
N 1320 410 1320 440 {lab=VSS}

T {VALID gate} 1560 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -300 0 0 {name=MV1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -200 0 0 {name=MV2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -100 0 0 {name=MV3 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 0 0 0 {name=MV4 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 160 0 0 {name=MV5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 160 0 0 {name=MV6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 160 0 0 {name=MV7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 160 0 0 {name=MV8 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR4 series PMOS, 3/0.5} 1780 -310 0 0 0.15 0.15 {}
T {NOR4 series PMOS} 1780 -210 0 0 0.15 0.15 {}
T {NOR4 series PMOS} 1780 -110 0 0 0.15 0.15 {}
T {NOR4 series PMOS} 1780 -10 0 0 0.15 0.15 {}
T {NOR4, 0.5/0.5} 1650 235 0 0 0.15 0.15 {}
T {NOR4} 1830 235 0 0 0.15 0.15 {}
T {NOR4} 2010 235 0 0 0.15 0.15 {}
T {NOR4} 2190 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -360 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1640 -300 0 0 {name=l39 lab=DET}
C {lab_wire.sym} 1680 -250 0 0 {name=l40 lab=V1}
C {lab_pin.sym} 1640 -200 0 0 {name=l41 lab=DCB}
C {lab_pin.sym} 1680 -200 2 0 {name=l42 lab=VDD}
C {lab_wire.sym} 1680 -150 0 0 {name=l43 lab=V2}
C {lab_pin.sym} 1640 -100 0 0 {name=l44 lab=DPB}
C {lab_pin.sym} 1680 -100 2 0 {name=l45 lab=VDD}
C {lab_wire.sym} 1680 -50 0 0 {name=l46 lab=V3}
C {lab_pin.sym} 1640 0 0 0 {name=l47 lab=ENB}
C {lab_pin.sym} 1680 0 2 0 {name=l48 lab=VDD}
C {lab_pin.sym} 2280 80 2 0 {name=l49 lab=VALID}
C {lab_pin.sym} 1640 160 0 0 {name=l50 lab=DET}
C {lab_pin.sym} 1820 160 0 0 {name=l51 lab=DCB}
C {lab_pin.sym} 2000 160 0 0 {name=l52 lab=DPB}
C {lab_pin.sym} 2180 160 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 1680 220 0 0 {name=l54 lab=VSS}
N 1680 -360 1680 -330 {lab=VDD}
N 1680 -330 1680 -300 {lab=VDD}
N 1680 -270 1680 -250 {lab=V1}
N 1680 -250 1680 -230 {lab=V1}
N 1680 -170 1680 -150 {lab=V2}
N 1680 -150 1680 -130 {lab=V2}
N 1680 -70 1680 -50 {lab=V3}
N 1680 -50 1680 -30 {lab=V3}
N 1680 30 1680 80 {lab=VALID}
N 1680 80 1680 130 {lab=VALID}
N 1680 80 1860 80 {lab=VALID}
N 1860 80 1860 130 {lab=VALID}
N 1860 80 2040 80 {lab=VALID}
N 2040 80 2040 130 {lab=VALID}
N 2040 80 2220 80 {lab=VALID}
N 2220 80 2220 130 {lab=VALID}
N 2220 80 2280 80 {lab=VALID}
N 1680 160 1680 190 {lab=VSS}
N 1860 160 1860 190 {lab=VSS}
N 2040 160 2040 190 {lab=VSS}
N 2220 160 2220 190 {lab=VSS}
N 1680 190 1680 220 {lab=VSS}
N 1860 190 1860 220 {lab=VSS}
N 2040 190 2040 220 {lab=VSS}
N 2220 190 2220 220 {lab=VSS}
N 1680 220 1860 220 {lab=VSS}
N 1860 220 2040 220 {lab=VSS}
N 2040 220 2220 220 {lab=VSS}

T {pass-gate boost} 2400 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=MBOOSTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -200 0 0 {name=MBOOSTN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -100 0 0 {name=MBOOST l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 0 0 0 {name=MSINK l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter: on while I_C is below I_P / 3} 2600 -310 0 0 0.15 0.15 {}
T {inverter, logic size} 2600 -210 0 0 0.15 0.15 {}
T {lets go of the gate once DETC is high} 3000 -110 0 0 0.15 0.15 {}
T {8/16, I_P: three times the OTA slew,} 3000 -10 0 0 0.15 0.15 {}
T {RTOP stays below 1.2 V} 3000 5 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 -360 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2430 -250 0 0 {name=l56 lab=DETC}
C {lab_wire.sym} 2640 -250 0 0 {name=l57 lab=BOOST}
C {lab_pin.sym} 2520 -140 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2920 -160 2 0 {name=l59 lab=GATE}
C {lab_pin.sym} 2920 -100 2 0 {name=l60 lab=VSS}
C {lab_wire.sym} 2920 -50 0 0 {name=l61 lab=SINK}
C {lab_pin.sym} 2880 0 0 0 {name=l62 lab=NREF_P}
C {lab_pin.sym} 2920 60 0 0 {name=l63 lab=VSS}
N 2520 -360 2520 -330 {lab=VDD}
N 2520 -330 2520 -300 {lab=VDD}
N 2480 -300 2460 -300 {lab=DETC}
N 2460 -300 2460 -250 {lab=DETC}
N 2460 -250 2460 -200 {lab=DETC}
N 2460 -200 2480 -200 {lab=DETC}
N 2430 -250 2460 -250 {lab=DETC}
N 2520 -270 2520 -250 {lab=BOOST}
N 2520 -250 2520 -230 {lab=BOOST}
N 2520 -250 2640 -250 {lab=BOOST}
N 2640 -250 2840 -250 {lab=BOOST}
N 2840 -250 2840 -100 {lab=BOOST}
N 2840 -100 2880 -100 {lab=BOOST}
N 2520 -200 2520 -170 {lab=VSS}
N 2520 -170 2520 -140 {lab=VSS}
N 2920 -160 2920 -130 {lab=GATE}
N 2920 -70 2920 -50 {lab=SINK}
N 2920 -50 2920 -30 {lab=SINK}
N 2920 0 2920 30 {lab=VSS}
N 2920 30 2920 60 {lab=VSS}

T {parking} 3400 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -100 0 0 {name=ML_DET l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 -100 0 0 {name=ML_DETC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 -100 0 0 {name=ML_DETP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks at VSS} 3470 -20 0 0 0.15 0.15 {}
T {parks at VSS} 3650 -20 0 0 0.15 0.15 {}
T {parks at VSS} 3830 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 -160 2 0 {name=l64 lab=DET}
C {lab_pin.sym} 3480 -100 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 3520 -40 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 3700 -160 2 0 {name=l67 lab=DETC}
C {lab_pin.sym} 3660 -100 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 3700 -40 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 3880 -160 2 0 {name=l70 lab=DETP}
C {lab_pin.sym} 3840 -100 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 3880 -40 0 0 {name=l72 lab=VSS}
N 3520 -160 3520 -130 {lab=DET}
N 3520 -100 3520 -70 {lab=VSS}
N 3520 -70 3520 -40 {lab=VSS}
N 3700 -160 3700 -130 {lab=DETC}
N 3700 -100 3700 -70 {lab=VSS}
N 3700 -70 3700 -40 {lab=VSS}
N 3880 -160 3880 -130 {lab=DETP}
N 3880 -100 3880 -70 {lab=VSS}
N 3880 -70 3880 -40 {lab=VSS}
