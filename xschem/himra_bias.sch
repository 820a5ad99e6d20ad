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
T {error amplifier, five transistors} 760 -420 0 0 0.3 0.3 {}
T {input level shift} 1240 -420 0 0 0.3 0.3 {}
T {set point} 1500 -420 0 0 0.3 0.3 {}
T {X and SET sit about 0.2 V under VDD. Matched followers move both down
by one Vgs, so the pair's tail leaves GN room down to about 0.3 V.
The amplifier is MI1, MI2, MLD, MLO and MT. Its pair sees drains at MIR
and GN, up to 0.36 V apart at the ends of GN's range, and drain-induced
barrier lowering turns that into an offset between X and SET. The pair at
L = 8 um and the load at L = 4 um hold it under 10 mV at the corners.} 440 420 0 0 0.2 0.2 {}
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

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -220 0 0 {name=MF w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half a reference unit, 5 uA} 150 -205 0 1 0.15 0.15 {}
N 0 -220 160 -220 {lab=PBIAS}
N 200 -360 200 -250 {lab=VDD}
N 200 -220 210 -220 {lab=VDD}
N 210 -220 210 -250 {lab=VDD}
N 210 -250 200 -250 {lab=VDD}
N 200 -190 200 -160 {lab=X}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=RX w=1u l=49u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {13 kohm adds 17 uA and holds A_X near 2} 320 -250 0 0 0.15 0.15 {}
N 300 -360 300 -350 {lab=VDD}
N 300 -190 300 -160 {lab=X}
N 300 -290 300 -250 {lab=RTOP}
C {lab_wire.sym} 300 -270 1 0 {name=l40 lab=RTOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -320 0 1 {name=MRT w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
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

C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=MRN w=11u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/24 of MN (24 x 11u/0.2u), one finger, 2.2 um2} 210 -64 0 0 0.15 0.15 {}
N 0 -100 160 -100 {lab=GREP}
N 200 -160 200 -130 {lab=X}
N 200 -100 260 -100 {lab=VSS}
C {lab_pin.sym} 260 -100 0 1 {name=l4 lab=VSS}
N 200 -70 200 -30 {lab=XR}
C {lab_pin.sym} 200 -50 0 0 {name=l5 lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 0 0 0 {name=MRP w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/24 of MP (24 x 8u/0.13u), one finger, 1.04 um2,
well on its source, drain out as RRET} 210 36 0 0 0.15 0.15 {}
N 200 0 210 0 {lab=XR}
N 210 0 210 -30 {lab=XR}
N 210 -30 200 -30 {lab=XR}
N 160 0 140 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l30 lab=VSS}
N 200 30 200 160 {lab=RRET}
N 0 160 200 160 {lab=RRET}
C {iopin.sym} 0 160 0 1 {name=p8 lab=RRET}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=MSX w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift outside the amplifier, matched to MSS;
lets MI2 stay saturated with GN down to 0.3 V} 530 -124 0 0 0.15 0.15 {}
N 520 -360 520 -190 {lab=VDD}
N 520 -160 600 -160 {lab=VSS}
C {lab_pin.sym} 600 -160 0 1 {name=l6 lab=VSS}
N 520 -130 520 80 {lab=XL}
N 520 80 520 170 {lab=XL}
N 520 80 720 80 {lab=XL}
C {lab_wire.sym} 640 80 0 0 {name=l7 lab=XL}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 200 0 1 {name=MSXB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half a reference unit, 5 uA} 510 236 0 1 0.15 0.15 {}
N 520 230 520 360 {lab=VSS}
N 520 200 510 200 {lab=VSS}
N 510 200 510 230 {lab=VSS}
N 510 230 520 230 {lab=VSS}
N 560 200 860 200 {lab=NBIAS}
N 860 200 860 220 {lab=NBIAS}
N 860 220 880 220 {lab=NBIAS}
C {lab_wire.sym} 720 200 0 0 {name=l8 lab=NBIAS}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MEN w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header outside the amplifier,
cuts the load off with EN low} 870 -214 0 1 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -140 0 1 {name=MLD w=320u l=4u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, MIR near the middle of GN's range} 740 -104 0 1 0.15 0.15 {}
N 760 -190 760 -170 {lab=TOP}
N 760 -140 750 -140 {lab=TOP}
N 750 -140 750 -170 {lab=TOP}
N 750 -170 760 -170 {lab=TOP}
N 760 -110 760 -80 {lab=MIR}
N 760 -80 760 50 {lab=MIR}
N 760 -80 820 -80 {lab=MIR}
N 820 -80 820 -140 {lab=MIR}
C {lab_pin.sym} 760 -65 0 0 {name=l11 lab=MIR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -140 0 0 {name=MLO w=320u l=4u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for output resistance, GN up to VDD - 0.1 V} 1100 -104 0 0 0.15 0.15 {}
N 1080 -190 1080 -170 {lab=TOP}
N 1080 -140 1090 -140 {lab=TOP}
N 1090 -140 1090 -170 {lab=TOP}
N 1090 -170 1080 -170 {lab=TOP}
N 800 -140 820 -140 {lab=MIR}
N 820 -140 1040 -140 {lab=MIR}
N 1080 -110 1080 -80 {lab=GN}
N 1080 -80 1080 50 {lab=GN}
N 1080 -80 1180 -80 {lab=GN}
C {lab_pin.sym} 1180 -80 0 1 {name=l12 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 80 0 0 {name=MI1 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shifted X on the diode side,
long L against barrier lowering} 770 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 1 {name=MI2 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shifted set point on the output side} 1070 116 0 1 0.15 0.15 {}
N 760 80 1080 80 {lab=VSS}
C {lab_wire.sym} 940 80 0 0 {name=l13 lab=VSS}
N 760 110 760 160 {lab=TAIL}
N 1080 110 1080 160 {lab=TAIL}
N 760 160 920 160 {lab=TAIL}
N 920 160 1080 160 {lab=TAIL}
C {lab_wire.sym} 1020 160 0 0 {name=l14 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MT w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 reference units, 25 uA tail slews Cdec} 930 256 0 0 0.15 0.15 {}
N 920 160 920 190 {lab=TAIL}
N 920 250 920 360 {lab=VSS}
N 920 220 930 220 {lab=VSS}
N 930 220 930 250 {lab=VSS}
N 930 250 920 250 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -160 0 1 {name=MSS w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift of the set point, matched to MSX} 1310 -124 0 1 0.15 0.15 {}
N 1320 -360 1320 -190 {lab=VDD}
N 1320 -160 1240 -160 {lab=VSS}
C {lab_pin.sym} 1240 -160 0 0 {name=l15 lab=VSS}
N 1320 -130 1320 80 {lab=SL}
N 1320 80 1320 170 {lab=SL}
N 1120 80 1320 80 {lab=SL}
C {lab_wire.sym} 1240 80 0 0 {name=l16 lab=SL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 1 {name=MSSB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half a reference unit, 5 uA} 1310 236 0 1 0.15 0.15 {}
N 1320 230 1320 360 {lab=VSS}
N 1320 200 1310 200 {lab=VSS}
N 1310 200 1310 230 {lab=VSS}
N 1310 230 1320 230 {lab=VSS}
N 1360 200 1520 200 {lab=NBIAS}
C {lab_wire.sym} 1460 200 0 0 {name=l17 lab=NBIAS}

C {sg13g2_pr/rppd.sym} 1560 -220 0 0 {name=RSET w=1u l=101u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {26.7 kohm, SET 0.2 V below VDD at 7.5 uA} 1580 -170 0 0 0.15 0.15 {}
N 1560 -280 1560 -250 {lab=RTOP}
N 1520 -280 1560 -280 {lab=RTOP}
C {lab_pin.sym} 1520 -280 0 0 {name=l42 lab=RTOP}
N 1560 -190 1560 -160 {lab=SET}
N 1560 -160 1560 170 {lab=SET}
N 1360 -160 1560 -160 {lab=SET}
C {lab_wire.sym} 1480 -160 0 0 {name=l18 lab=SET}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=MSET w=3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3/4 of a reference unit, 7.5 uA,
its mismatch moves the replica current} 1570 236 0 0 0.15 0.15 {}
N 1560 230 1560 360 {lab=VSS}
N 1560 200 1570 200 {lab=VSS}
N 1570 200 1570 230 {lab=VSS}
N 1570 230 1560 230 {lab=VSS}
N 1700 -80 1740 -80 {lab=GN}
C {lab_pin.sym} 1700 -80 0 0 {name=l19 lab=GN}

T {wire estimates} 0 620 0 0 0.3 0.3 {}
T {About 0.1 fF for each um of minimum-width wire. They leave when the cell is drawn.} 0 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 20 720 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l60 lab=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=VSS}
T {10 fF, 100 um of Metal2} 30 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 720 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 690 0 0 {name=l62 lab=SET}
C {lab_pin.sym} 160 750 0 0 {name=l63 lab=VSS}
T {5 fF, 50 um of Metal2} 170 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 720 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 690 0 0 {name=l64 lab=XL}
C {lab_pin.sym} 300 750 0 0 {name=l65 lab=VSS}
T {5 fF, 50 um of Metal2} 310 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 440 720 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 690 0 0 {name=l66 lab=SL}
C {lab_pin.sym} 440 750 0 0 {name=l67 lab=VSS}
T {5 fF, 50 um of Metal2} 450 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 580 720 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l68 lab=MIR}
C {lab_pin.sym} 580 750 0 0 {name=l69 lab=VSS}
T {5 fF, 50 um of Metal2} 590 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 720 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l70 lab=TAIL}
C {lab_pin.sym} 720 750 0 0 {name=l71 lab=VSS}
T {3 fF, 30 um of Metal1} 730 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 860 720 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l72 lab=TOP}
C {lab_pin.sym} 860 750 0 0 {name=l73 lab=VSS}
T {3 fF, 30 um of Metal1} 870 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l74 lab=RTOP}
C {lab_pin.sym} 1000 750 0 0 {name=l75 lab=VSS}
T {5 fF, 50 um of Metal2} 1010 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 720 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 690 0 0 {name=l76 lab=XR}
C {lab_pin.sym} 1140 750 0 0 {name=l77 lab=VSS}
T {2 fF, 20 um of Metal1} 1150 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 720 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l78 lab=GN}
C {lab_pin.sym} 1280 750 0 0 {name=l79 lab=VSS}
T {10 fF, 100 um of Metal2} 1290 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1420 720 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 690 0 0 {name=l80 lab=NBIAS}
C {lab_pin.sym} 1420 750 0 0 {name=l81 lab=VSS}
T {5 fF, 50 um of Metal2} 1430 770 0 0 0.15 0.15 {}
