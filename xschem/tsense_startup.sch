v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tsense_startup: start-up kick and pass-gate boost} -400 -640 0 0 0.4 0.4 {}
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

T {branch-current comparator} 860 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MCV l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -160 0 0 {name=MCS1 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -60 0 0 {name=MCS2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 40 0 0 {name=MCS3 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of I_C} 1060 -310 0 0 0.15 0.15 {}
T {three in series: I_P / 3} 1060 -170 0 0 0.15 0.15 {}
T {matched to MCS1} 1060 -70 0 0 0.15 0.15 {}
T {matched to MCS1} 1060 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -360 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 940 -300 0 0 {name=l15 lab=PG_C}
C {lab_wire.sym} 1120 -230 0 0 {name=l16 lab=DETC}
C {lab_pin.sym} 910 -160 0 0 {name=l17 lab=NREF_P}
C {lab_pin.sym} 980 -160 2 0 {name=l18 lab=VSS}
C {lab_wire.sym} 980 -110 0 0 {name=l19 lab=CS1}
C {lab_pin.sym} 980 -60 2 0 {name=l20 lab=VSS}
C {lab_wire.sym} 980 -10 0 0 {name=l21 lab=CS2}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=VSS}
N 980 -360 980 -330 {lab=VDD}
N 980 -330 980 -300 {lab=VDD}
N 980 -270 980 -230 {lab=DETC}
N 980 -230 980 -190 {lab=DETC}
N 980 -230 1120 -230 {lab=DETC}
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

T {pass-gate boost} 1500 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MBOOSTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MBOOSTN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MBOOST l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MSINK l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter: on while I_C is below I_P / 3} 1700 -310 0 0 0.15 0.15 {}
T {inverter, logic size} 1700 -210 0 0 0.15 0.15 {}
T {lets go of the gate once DETC is high} 2100 -110 0 0 0.15 0.15 {}
T {8/16, I_P: three times the OTA slew,} 2100 -10 0 0 0.15 0.15 {}
T {RTOP stays below 1.2 V} 2100 5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -360 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1530 -250 0 0 {name=l56 lab=DETC}
C {lab_wire.sym} 1740 -250 0 0 {name=l57 lab=BOOST}
C {lab_pin.sym} 1620 -140 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2020 -160 2 0 {name=l59 lab=GATE}
C {lab_pin.sym} 2020 -100 2 0 {name=l60 lab=VSS}
C {lab_wire.sym} 2020 -50 0 0 {name=l61 lab=SINK}
C {lab_pin.sym} 1980 0 0 0 {name=l62 lab=NREF_P}
C {lab_pin.sym} 2020 60 0 0 {name=l63 lab=VSS}
N 1620 -360 1620 -330 {lab=VDD}
N 1620 -330 1620 -300 {lab=VDD}
N 1580 -300 1560 -300 {lab=DETC}
N 1560 -300 1560 -250 {lab=DETC}
N 1560 -250 1560 -200 {lab=DETC}
N 1560 -200 1580 -200 {lab=DETC}
N 1530 -250 1560 -250 {lab=DETC}
N 1620 -270 1620 -250 {lab=BOOST}
N 1620 -250 1620 -230 {lab=BOOST}
N 1620 -250 1740 -250 {lab=BOOST}
N 1740 -250 1940 -250 {lab=BOOST}
N 1940 -250 1940 -100 {lab=BOOST}
N 1940 -100 1980 -100 {lab=BOOST}
N 1620 -200 1620 -170 {lab=VSS}
N 1620 -170 1620 -140 {lab=VSS}
N 2020 -160 2020 -130 {lab=GATE}
N 2020 -70 2020 -50 {lab=SINK}
N 2020 -50 2020 -30 {lab=SINK}
N 2020 0 2020 30 {lab=VSS}
N 2020 30 2020 60 {lab=VSS}

T {parking} 2500 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=ML_DET l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -100 0 0 {name=ML_DETC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks at VSS} 2570 -20 0 0 0.15 0.15 {}
T {parks at VSS} 2750 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -160 2 0 {name=l64 lab=DET}
C {lab_pin.sym} 2580 -100 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 2620 -40 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2800 -160 2 0 {name=l67 lab=DETC}
C {lab_pin.sym} 2760 -100 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 2800 -40 0 0 {name=l69 lab=VSS}
N 2620 -160 2620 -130 {lab=DET}
N 2620 -100 2620 -70 {lab=VSS}
N 2620 -70 2620 -40 {lab=VSS}
N 2800 -160 2800 -130 {lab=DETC}
N 2800 -100 2800 -70 {lab=VSS}
N 2800 -70 2800 -40 {lab=VSS}
