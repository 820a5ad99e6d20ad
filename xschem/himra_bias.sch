v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_bias    replica bias loop for the stack gate} 0 -500 0 0 0.4 0.4 {}
T {replica feed} 120 -420 0 0 0.3 0.3 {}
T {replica stack} 20 120 0 0 0.3 0.3 {}
T {input level shift} 440 -420 0 0 0.3 0.3 {}
T {error amplifier} 820 -420 0 0 0.3 0.3 {}
T {input level shift} 1240 -420 0 0 0.3 0.3 {}
T {set point} 1500 -420 0 0 0.3 0.3 {}
T {X and SET sit about 0.2 V under VDD. Matched followers move both down
by one Vgs, so the pair's tail leaves GN room down to about 0.3 V.
The cascodes hold both input drains at CASC less one Vgs. Without them
MI1 and MI2 saw drains 0.3 V apart at the ends of GN's range, and
drain-induced barrier lowering put up to 17 mV between X and SET.} 440 420 0 0 0.2 0.2 {}
C {iopin.sym} 0 -220 0 1 {name=p1 lab=PBIAS}
C {iopin.sym} 0 280 0 1 {name=p2 lab=NBIAS}
C {iopin.sym} 1740 -80 0 0 {name=p3 lab=GN}
C {iopin.sym} 0 -100 0 1 {name=p4 lab=GREP}
C {iopin.sym} 0 -40 0 1 {name=p5 lab=ENB}
C {iopin.sym} 0 -360 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 360 0 1 {name=p7 lab=VSS}
N 0 -360 200 -360 {lab=VDD}
N 200 -360 300 -360 {lab=VDD}
N 300 -360 520 -360 {lab=VDD}
N 520 -360 920 -360 {lab=VDD}
N 920 -360 1320 -360 {lab=VDD}
N 0 360 200 360 {lab=VSS}
N 200 360 520 360 {lab=VSS}
N 520 360 920 360 {lab=VSS}
N 920 360 1320 360 {lab=VSS}
N 1320 360 1560 360 {lab=VSS}
N 0 280 40 280 {lab=NBIAS}
C {lab_pin.sym} 40 280 0 1 {name=l1 lab=NBIAS}
N 0 -40 40 -40 {lab=ENB}
C {lab_pin.sym} 40 -40 0 1 {name=l2 lab=ENB}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -220 0 0 {name=MF w=32u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four reference units, 40 uA} 150 -205 0 1 0.15 0.15 {}
N 0 -220 160 -220 {lab=PBIAS}
N 200 -360 200 -250 {lab=VDD}
N 200 -220 210 -220 {lab=VDD}
N 210 -220 210 -250 {lab=VDD}
N 210 -250 200 -250 {lab=VDD}
N 200 -190 200 -160 {lab=X}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=RX w=1u l=31.5u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {8.3 kohm adds 28 uA and holds A_X near 3} 320 -250 0 0 0.15 0.15 {}
N 300 -360 300 -350 {lab=VDD}
N 300 -190 300 -160 {lab=X}
N 300 -290 300 -250 {lab=RTOP}
C {lab_wire.sym} 300 -270 1 0 {name=l40 lab=RTOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -320 0 1 {name=MRT w=80u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header of RX and RSET, off with EN low.
Both hang from it, so its drop is common to X and SET.} 350 -305 0 0 0.15 0.15 {}
N 300 -320 290 -320 {lab=VDD}
N 290 -320 290 -350 {lab=VDD}
N 290 -350 300 -350 {lab=VDD}
N 340 -320 380 -320 {lab=ENB}
C {lab_pin.sym} 380 -320 0 1 {name=l41 lab=ENB}
N 200 -160 300 -160 {lab=X}
N 300 -160 480 -160 {lab=X}
C {lab_wire.sym} 420 -160 0 0 {name=l3 lab=X}

C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=MRN w=13u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one finger of MN, 1/12 of the stack} 210 -64 0 0 0.15 0.15 {}
N 0 -100 160 -100 {lab=GREP}
N 200 -160 200 -130 {lab=X}
N 200 -100 260 -100 {lab=VSS}
C {lab_pin.sym} 260 -100 0 1 {name=l4 lab=VSS}
N 200 -70 200 -30 {lab=XR}
C {lab_pin.sym} 200 -50 0 0 {name=l5 lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 0 0 0 {name=MRP w=20u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two fingers of MP, well on its source} 210 36 0 0 0.15 0.15 {}
N 200 0 210 0 {lab=XR}
N 210 0 210 -30 {lab=XR}
N 210 -30 200 -30 {lab=XR}
N 160 0 140 0 {lab=VSS}
N 140 0 140 60 {lab=VSS}
N 140 60 200 60 {lab=VSS}
N 200 30 200 60 {lab=VSS}
N 200 60 200 360 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=MSX w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to XMSS} 530 -124 0 0 0.15 0.15 {}
N 520 -360 520 -190 {lab=VDD}
N 520 -160 600 -160 {lab=VSS}
C {lab_pin.sym} 600 -160 0 1 {name=l6 lab=VSS}
N 520 -130 520 80 {lab=XL}
N 520 80 520 170 {lab=XL}
N 520 80 720 80 {lab=XL}
C {lab_wire.sym} 640 80 0 0 {name=l7 lab=XL}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 200 0 1 {name=MSXB w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one reference unit} 510 236 0 1 0.15 0.15 {}
N 520 230 520 360 {lab=VSS}
N 520 200 510 200 {lab=VSS}
N 510 200 510 230 {lab=VSS}
N 510 230 520 230 {lab=VSS}
N 560 200 860 200 {lab=NBIAS}
N 860 200 860 220 {lab=NBIAS}
N 860 220 880 220 {lab=NBIAS}
C {lab_wire.sym} 720 200 0 0 {name=l8 lab=NBIAS}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MEN w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, cuts the load off with EN low} 870 -214 0 1 0.15 0.15 {}
N 840 -240 880 -240 {lab=ENB}
C {lab_pin.sym} 840 -240 0 0 {name=l9 lab=ENB}
N 920 -360 920 -270 {lab=VDD}
N 920 -240 930 -240 {lab=VDD}
N 930 -240 930 -270 {lab=VDD}
N 930 -270 920 -270 {lab=VDD}
N 920 -210 920 -190 {lab=TOP}
N 760 -190 920 -190 {lab=TOP}
N 920 -190 1080 -190 {lab=TOP}
C {lab_wire.sym} 1020 -190 0 0 {name=l10 lab=TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -140 0 1 {name=MLD w=160u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, saturates within 0.1 V} 740 -104 0 1 0.15 0.15 {}
N 760 -190 760 -170 {lab=TOP}
N 760 -140 750 -140 {lab=TOP}
N 750 -140 750 -170 {lab=TOP}
N 750 -170 760 -170 {lab=TOP}
N 760 -110 760 -80 {lab=MIR}
N 760 -80 760 -50 {lab=MIR}
N 760 -80 820 -80 {lab=MIR}
N 820 -80 820 -140 {lab=MIR}
C {lab_pin.sym} 760 -65 0 0 {name=l11 lab=MIR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -140 0 0 {name=MLO w=160u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for output resistance, GN up to VDD - 0.1 V} 1100 -104 0 0 0.15 0.15 {}
N 1080 -190 1080 -170 {lab=TOP}
N 1080 -140 1090 -140 {lab=TOP}
N 1090 -140 1090 -170 {lab=TOP}
N 1090 -170 1080 -170 {lab=TOP}
N 800 -140 820 -140 {lab=MIR}
N 820 -140 1040 -140 {lab=MIR}
N 1080 -110 1080 -80 {lab=GN}
N 1080 -80 1080 -50 {lab=GN}
N 1080 -80 1180 -80 {lab=GN}
C {lab_pin.sym} 1180 -80 0 1 {name=l12 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 80 0 0 {name=MI1 w=40u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shifted X on the diode side} 770 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 1 {name=MI2 w=40u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shifted set point on the output side} 1070 116 0 1 0.15 0.15 {}
N 760 80 1080 80 {lab=VSS}
C {lab_wire.sym} 940 80 0 0 {name=l13 lab=VSS}
N 760 110 760 160 {lab=TAIL}
N 1080 110 1080 160 {lab=TAIL}
N 760 160 920 160 {lab=TAIL}
N 920 160 1080 160 {lab=TAIL}
C {lab_wire.sym} 1020 160 0 0 {name=l14 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MT w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two reference units, 20 uA tail} 930 256 0 0 0.15 0.15 {}
N 920 160 920 190 {lab=TAIL}
N 920 250 920 360 {lab=VSS}
N 920 220 930 220 {lab=VSS}
N 930 220 930 250 {lab=VSS}
N 930 250 920 250 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 -20 0 0 {name=MC1 w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, MI1's drain one Vgs under CASC} 770 16 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -20 0 1 {name=MC2 w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, keeps the swing of GN off MI2} 1070 16 0 1 0.15 0.15 {}
N 760 -20 1080 -20 {lab=VSS}
C {lab_wire.sym} 940 -20 0 0 {name=l20 lab=VSS}
N 700 -20 720 -20 {lab=CASC}
C {lab_pin.sym} 700 -20 0 0 {name=l21 lab=CASC}
N 1120 -20 1140 -20 {lab=CASC}
C {lab_pin.sym} 1140 -20 0 1 {name=l22 lab=CASC}
N 760 10 760 50 {lab=D1}
C {lab_wire.sym} 760 30 0 0 {name=l23 lab=D1}
N 1080 10 1080 50 {lab=D2}
C {lab_wire.sym} 1080 30 0 0 {name=l24 lab=D2}

C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -160 0 1 {name=MSS w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to XMSX} 1310 -124 0 1 0.15 0.15 {}
N 1320 -360 1320 -190 {lab=VDD}
N 1320 -160 1240 -160 {lab=VSS}
C {lab_pin.sym} 1240 -160 0 0 {name=l15 lab=VSS}
N 1320 -130 1320 80 {lab=SL}
N 1320 80 1320 170 {lab=SL}
N 1120 80 1320 80 {lab=SL}
C {lab_wire.sym} 1240 80 0 0 {name=l16 lab=SL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 1 {name=MSSB w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one reference unit} 1310 236 0 1 0.15 0.15 {}
N 1320 230 1320 360 {lab=VSS}
N 1320 200 1310 200 {lab=VSS}
N 1310 200 1310 230 {lab=VSS}
N 1310 230 1320 230 {lab=VSS}
N 1360 200 1520 200 {lab=NBIAS}
C {lab_wire.sym} 1460 200 0 0 {name=l17 lab=NBIAS}

C {sg13g2_pr/rppd.sym} 1560 -220 0 0 {name=RSET w=1u l=76u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {20 kohm, SET 0.2 V below VDD at 10 uA} 1580 -170 0 0 0.15 0.15 {}
N 1560 -280 1560 -250 {lab=RTOP}
N 1520 -280 1560 -280 {lab=RTOP}
C {lab_pin.sym} 1520 -280 0 0 {name=l42 lab=RTOP}
N 1560 -190 1560 -160 {lab=SET}
N 1560 -160 1560 -60 {lab=SET}
N 1560 -60 1560 170 {lab=SET}
N 1360 -160 1560 -160 {lab=SET}
C {lab_wire.sym} 1480 -160 0 0 {name=l18 lab=SET}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=MSET w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one reference unit} 1570 236 0 0 0.15 0.15 {}
N 1560 230 1560 360 {lab=VSS}
N 1560 200 1570 200 {lab=VSS}
N 1570 200 1570 230 {lab=VSS}
N 1570 230 1560 230 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -60 0 1 {name=MSC w=40u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ten times MSS, CASC about 0.13 V over SL} 1410 -10 0 1 0.15 0.15 {}
N 1460 -90 1460 -110 {lab=VDD}
C {lab_pin.sym} 1460 -110 0 0 {name=l25 lab=VDD}
N 1500 -60 1560 -60 {lab=SET}
N 1460 -60 1420 -60 {lab=VSS}
C {lab_pin.sym} 1420 -60 0 0 {name=l26 lab=VSS}
N 1460 -30 1460 20 {lab=CASC}
N 1460 20 1460 70 {lab=CASC}
N 1460 20 1420 20 {lab=CASC}
C {lab_pin.sym} 1420 20 0 0 {name=l27 lab=CASC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 100 0 1 {name=MSCB w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one reference unit} 1440 60 0 1 0.15 0.15 {}
N 1500 100 1520 100 {lab=NBIAS}
C {lab_pin.sym} 1520 100 0 1 {name=l28 lab=NBIAS}
N 1460 130 1460 150 {lab=VSS}
C {lab_pin.sym} 1460 150 0 0 {name=l29 lab=VSS}
N 1460 100 1450 100 {lab=VSS}
N 1450 100 1450 130 {lab=VSS}
N 1450 130 1460 130 {lab=VSS}
N 1700 -80 1740 -80 {lab=GN}
C {lab_pin.sym} 1700 -80 0 0 {name=l19 lab=GN}
