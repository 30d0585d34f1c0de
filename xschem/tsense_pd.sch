v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tsense_pd: EN buffer, weak pulls and parking switches} -400 -720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=TRIM3}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=TRIM2}
C {iopin.sym} -400 -540 0 0 {name=p6 lab=TRIM1}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} -400 -500 0 0 {name=p8 lab=ENI}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=ENB}
C {iopin.sym} -400 -460 0 0 {name=p10 lab=PG_P}
C {iopin.sym} -400 -440 0 0 {name=p11 lab=PG_C}
C {iopin.sym} -400 -420 0 0 {name=p12 lab=GATE}
C {iopin.sym} -400 -400 0 0 {name=p13 lab=VPC}
C {iopin.sym} -400 -380 0 0 {name=p14 lab=VNC}
C {iopin.sym} -400 -360 0 0 {name=p15 lab=VCASN}
C {iopin.sym} -400 -340 0 0 {name=p16 lab=VB}
C {iopin.sym} -400 -320 0 0 {name=p17 lab=C8}
C {iopin.sym} -400 -300 0 0 {name=p18 lab=NB}
C {iopin.sym} -400 -280 0 0 {name=p19 lab=NREF_P}
C {iopin.sym} -400 -260 0 0 {name=p20 lab=NREF_C}
C {iopin.sym} -400 -240 0 0 {name=p21 lab=OTAOUT}
C {iopin.sym} -400 -220 0 0 {name=p22 lab=VBE}

T {EN Schmitt trigger} -60 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MSP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MSP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MSN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -110 0 0 {name=MSP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 10 0 0 {name=MSN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2/0.5 and 1/0.5: small input load on EN} -200 -200 0 0 0.15 0.15 {}
T {against the pin's capacitor} -200 -185 0 0 0.15 0.15 {}
T {feedback, sets the lower threshold} 160 -130 0 0 0.15 0.15 {}
T {feedback, sets the upper threshold} 160 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 110 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 140 -110 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 140 -80 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 140 -20 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 140 10 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -60 80 0 0 {name=l11 lab=EN}
N -60 -180 -20 -180 {}
N -60 -100 -20 -100 {}
N -60 0 -20 0 {}
N -60 80 -20 80 {}
N -60 -180 -60 -100 {}
N -60 -100 -60 0 {}
N -60 0 -60 80 {}
N 20 -150 20 -140 {lab=SP}
N 20 -140 20 -130 {lab=SP}
N 20 -140 140 -140 {lab=SP}
N 20 -70 20 -50 {lab=ENX}
N 20 -50 20 -30 {lab=ENX}
N 20 30 20 40 {lab=SN}
N 20 40 20 50 {lab=SN}
N 20 40 140 40 {lab=SN}
N 20 -50 80 -50 {lab=ENX}
N 80 -110 80 -50 {lab=ENX}
N 80 -50 80 10 {lab=ENX}
N 80 -110 100 -110 {lab=ENX}
N 80 10 100 10 {lab=ENX}

T {buffers} 260 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MB1P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB1N l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MB2P l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB2N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4/0.5, 2/0.5: drive the PMOS parking gates} 260 60 0 0 0.15 0.15 {}
T {and MSER} 260 75 0 0 0.15 0.15 {}
T {0.5/4, 0.3/4: slow edge on the NMOS} 260 95 0 0 0.15 0.15 {}
T {parking gates for a softer release} 260 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 320 -100 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -130 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=VSS}
N 80 -50 260 -50 {lab=ENX}
N 260 -100 280 -100 {lab=ENX}
N 260 -100 260 -50 {lab=ENX}
N 260 -50 260 0 {lab=ENX}
N 260 0 280 0 {lab=ENX}
N 320 -70 320 -50 {lab=ENI}
N 320 -50 320 -30 {lab=ENI}
N 320 -50 380 -50 {lab=ENI}
N 380 -100 380 -50 {lab=ENI}
N 380 -50 380 0 {lab=ENI}
N 420 -70 420 -50 {lab=ENB}
N 420 -50 420 -30 {lab=ENB}
N 420 -50 480 -50 {lab=ENB}
C {lab_pin.sym} 320 -50 0 0 {name=l20 lab=ENI}
C {lab_pin.sym} 480 -50 2 0 {name=l21 lab=ENB}

T {pull bias} 580 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -100 0 0 {name=MR[79:0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MBN l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -100 0 0 {name=MBR l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=MBQ l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {80 x 0.3/10 in series, gates at VSS: 40 nA at tt} 520 -250 0 0 0.15 0.15 {}
T {that flows with EN low; its channel charge lands} 520 -235 0 0 0.15 0.15 {}
T {on PB and VDD, never on a pin} 520 -220 0 0 0.15 0.15 {}
T {two fingers of 0.3/10: each pull} 520 60 0 0 0.15 0.15 {}
T {carries half the chain current} 520 75 0 0 0.15 0.15 {}
T {copy of a pull for the TRIM3 pull-up} 700 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 -130 0 0 {name=l22 lab=VDD,PR[79:1]}
C {lab_pin.sym} 640 -70 0 0 {name=l23 lab=PR[79:1],PB}
C {lab_pin.sym} 600 -100 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 640 -100 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 640 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 640 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 640 -40 0 0 {name=l28 lab=PB}
N 600 0 580 0 {lab=PB}
N 580 0 580 -40 {lab=PB}
N 580 -40 640 -40 {lab=PB}
N 640 -40 640 -30 {lab=PB}
C {lab_pin.sym} 760 -130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 760 -100 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 760 30 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 700 -50 0 0 {name=l34 lab=PBP}
N 720 -100 700 -100 {lab=PBP}
N 700 -100 700 -50 {lab=PBP}
N 700 -50 760 -50 {lab=PBP}
N 760 -70 760 -50 {lab=PBP}
N 760 -50 760 -30 {lab=PBP}

T {weak pulls and pin capacitors} 900 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=MWD[3:0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -100 0 0 {name=MWU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=CD[3:0] model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -100 2 0 {name=CU model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.3/10 pull-downs on EN and TRIM2..0: 34 nA at most} 860 60 0 0 0.15 0.15 {}
T {(ff, -40 C, 3.6 V), short, so its gate charge is small} 860 75 0 0 0.15 0.15 {}
T {0.3/10 pull-up on TRIM3: 33 nA at most} 900 -200 0 0 0.15 0.15 {}
T {15 x 15 um to the rest rail: holds the open pin} 1190 -10 0 0 0.15 0.15 {}
T {through a supply ramp, before the bias is up} 1190 5 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 -30 0 0 {name=l35 lab=EN,TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} 900 0 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 940 0 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 940 30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1160 30 0 0 {name=l39 lab=VSS}
N 940 -30 1160 -30 {lab=EN,TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} 1060 -130 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1060 -100 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l42 lab=PBP}
C {lab_pin.sym} 1160 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1100 -70 0 0 {name=l44 lab=TRIM3}
N 1060 -70 1100 -70 {lab=TRIM3}
N 1100 -70 1160 -70 {lab=TRIM3}

T {parking switches} 1400 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -100 0 0 {name=MH[2:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 40 0 0 {name=ML[9:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -100 0 0 {name=MSER l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1/0.5: PG_P, PG_C and GATE to VDD while off} 1380 -200 0 0 0.15 0.15 {}
T {1/0.5: cascode gates, references and VBE to VSS} 1380 100 0 0 0.15 0.15 {}
T {2/0.5: opens the OTA from the pass gate} 1660 -90 0 0 0.15 0.15 {}
T {while off} 1660 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1440 -130 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1440 -100 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1400 -100 0 0 {name=l47 lab=ENI}
C {lab_pin.sym} 1440 -70 0 0 {name=l48 lab=PG_P,PG_C,GATE}
C {lab_pin.sym} 1440 10 0 0 {name=l49 lab=VPC,VNC,VCASN,VB,C8,NB,NREF_P,NREF_C,OTAOUT,VBE}
C {lab_pin.sym} 1400 40 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 1440 40 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1440 70 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1640 -130 0 0 {name=l53 lab=OTAOUT}
C {lab_pin.sym} 1600 -100 0 0 {name=l54 lab=ENI}
C {lab_pin.sym} 1640 -100 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1640 -70 0 0 {name=l56 lab=GATE}
