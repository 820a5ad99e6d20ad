v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_ref    beta-multiplier current reference} 0 -420 0 0 0.4 0.4 {}
T {power-down foot} 60 -340 0 0 0.3 0.3 {}
T {start-up} 380 -340 0 0 0.3 0.3 {}
T {PTAT core} 900 -340 0 0 0.3 0.3 {}
C {iopin.sym} 1340 -100 0 0 {name=p1 lab=PBIAS}
C {iopin.sym} 1340 -40 0 0 {name=p2 lab=NBIAS}
C {iopin.sym} 0 0 0 1 {name=p3 lab=ENB}
C {iopin.sym} 0 -280 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 380 0 1 {name=p5 lab=VSS}
N 0 -280 160 -280 {lab=VDD}
N 160 -280 440 -280 {lab=VDD}
N 440 -280 900 -280 {lab=VDD}
N 900 -280 1160 -280 {lab=VDD}
N 0 380 160 380 {lab=VSS}
N 160 380 440 380 {lab=VSS}
N 440 380 660 380 {lab=VSS}
N 660 380 900 380 {lab=VSS}
N 900 380 1160 380 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local EN, one gate load} 170 -24 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 60 0 0 {name=M12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter,
no static current} 170 96 0 0 0.15 0.15 {}
N 0 0 100 0 {lab=ENB}
N 100 -60 100 0 {lab=ENB}
N 100 0 100 60 {lab=ENB}
N 100 -60 120 -60 {lab=ENB}
N 100 60 120 60 {lab=ENB}
N 160 -280 160 -90 {lab=VDD}
N 160 -60 170 -60 {lab=VDD}
N 170 -60 170 -90 {lab=VDD}
N 170 -90 160 -90 {lab=VDD}
N 160 -30 160 0 {lab=EN}
N 160 0 160 30 {lab=EN}
N 160 0 200 0 {lab=EN}
C {lab_pin.sym} 200 0 0 1 {name=l1 lab=EN}
N 160 90 160 380 {lab=VSS}
N 160 60 170 60 {lab=VSS}
N 170 60 170 90 {lab=VSS}
N 170 90 160 90 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 420 -180 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the pull-up with EN low} 460 -144 0 0 0.15 0.15 {}
N 360 -180 400 -180 {lab=ENB}
C {lab_pin.sym} 360 -180 0 0 {name=l2 lab=ENB}
N 440 -280 440 -210 {lab=VDD}
N 440 -180 450 -180 {lab=VDD}
N 450 -180 450 -210 {lab=VDD}
N 450 -210 440 -210 {lab=VDD}
N 440 -150 440 -110 {lab=MID}
C {lab_pin.sym} 440 -130 0 0 {name=l3 lab=MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -80 0 0 {name=M6 w=0.3u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, idle 0.1 uA} 460 -44 0 0 0.15 0.15 {}
N 440 -80 450 -80 {lab=VDD}
N 450 -80 450 -180 {lab=VDD}
N 440 -50 440 0 {lab=START}
N 440 0 440 70 {lab=START}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M7 w=0.3u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trips near 2 uA in the unit} 460 136 0 0 0.15 0.15 {}
N 440 130 440 380 {lab=VSS}
N 440 100 450 100 {lab=VSS}
N 450 100 450 130 {lab=VSS}
N 450 130 440 130 {lab=VSS}
N 380 -80 400 -80 {lab=NBIAS}
N 380 -80 380 0 {lab=NBIAS}
N 380 0 380 100 {lab=NBIAS}
N 380 100 400 100 {lab=NBIAS}
N 340 0 380 0 {lab=NBIAS}
C {lab_pin.sym} 340 0 0 0 {name=l4 lab=NBIAS}
N 440 0 660 0 {lab=START}
C {lab_wire.sym} 600 0 0 0 {name=l5 lab=START}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the kick off with EN low} 680 136 0 0 0.15 0.15 {}
N 580 100 620 100 {lab=ENB}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=ENB}
N 660 0 660 70 {lab=START}
N 660 130 660 380 {lab=VSS}
N 660 100 670 100 {lab=VSS}
N 670 100 670 130 {lab=VSS}
N 670 130 660 130 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=M9 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick, off once NBIAS is up} 780 -64 0 0 0.15 0.15 {}
N 660 0 700 0 {lab=START}
N 700 -100 700 0 {lab=START}
N 700 -100 720 -100 {lab=START}
N 760 -130 760 -160 {lab=PBIAS}
C {lab_pin.sym} 760 -160 0 0 {name=l7 lab=PBIAS}
N 760 -100 840 -100 {lab=VSS}
C {lab_pin.sym} 840 -100 0 1 {name=l8 lab=VSS}
N 760 -70 760 0 {lab=NBIAS}
N 760 0 900 0 {lab=NBIAS}
C {lab_wire.sym} 880 0 0 0 {name=l9 lab=NBIAS}

C {sg13g2_pr/sg13_lv_pmos.sym} 920 -180 0 1 {name=M3 w=7u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {7/8 offsets NMOS copy DIBL} 950 -144 0 0 0.15 0.15 {}
N 900 -280 900 -210 {lab=VDD}
N 900 -180 890 -180 {lab=VDD}
N 890 -180 890 -210 {lab=VDD}
N 890 -210 900 -210 {lab=VDD}
N 900 -150 900 0 {lab=NBIAS}
N 900 0 900 20 {lab=NBIAS}
N 900 20 900 70 {lab=NBIAS}
N 900 20 980 20 {lab=NBIAS}
N 980 20 980 100 {lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 1 {name=M1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit sink, sets NBIAS} 950 136 0 0 0.15 0.15 {}
N 900 130 900 380 {lab=VSS}
N 900 100 890 100 {lab=VSS}
N 890 100 890 130 {lab=VSS}
N 890 130 900 130 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -180 0 0 {name=M4 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit source, sets PBIAS} 1180 -144 0 0 0.15 0.15 {}
N 1160 -280 1160 -210 {lab=VDD}
N 1160 -180 1170 -180 {lab=VDD}
N 1170 -180 1170 -210 {lab=VDD}
N 1170 -210 1160 -210 {lab=VDD}
N 940 -180 1100 -180 {lab=PBIAS}
N 1100 -180 1120 -180 {lab=PBIAS}
N 1160 -150 1160 -100 {lab=PBIAS}
N 1160 -100 1160 70 {lab=PBIAS}
N 1100 -100 1160 -100 {lab=PBIAS}
N 1100 -180 1100 -100 {lab=PBIAS}
N 1160 -100 1340 -100 {lab=PBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=M2 w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 8 as unit fingers} 1180 136 0 0 0.15 0.15 {}
N 940 100 980 100 {lab=NBIAS}
N 980 100 1120 100 {lab=NBIAS}
N 1160 100 1240 100 {lab=VSS}
C {lab_pin.sym} 1240 100 0 1 {name=l10 lab=VSS}
N 1160 130 1160 160 {lab=RS}
C {lab_pin.sym} 1160 145 0 0 {name=l11 lab=RS}
C {sg13g2_pr/rppd.sym} 1160 190 0 0 {name=R1 w=1u l=39.2u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {10.1 kohm for 10 uA} 1130 205 0 1 0.15 0.15 {}
N 1160 220 1160 250 {lab=TAIL}
C {lab_pin.sym} 1160 235 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 280 0 0 {name=M10 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.16 kohm, cuts XM2 leakage} 1180 316 0 0 0.15 0.15 {}
N 1080 280 1120 280 {lab=EN}
C {lab_pin.sym} 1080 280 0 0 {name=l13 lab=EN}
N 1160 310 1160 380 {lab=VSS}
N 1160 280 1170 280 {lab=VSS}
N 1170 280 1170 310 {lab=VSS}
N 1170 310 1160 310 {lab=VSS}
N 1300 -40 1340 -40 {lab=NBIAS}
C {lab_pin.sym} 1300 -40 0 0 {name=l14 lab=NBIAS}

T {wire estimates} 1440 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1460 200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {5 fF, 60 um of Metal2
over the mirror gates} 1470 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 170 0 0 {name=l20 lab=PBIAS}
C {lab_pin.sym} 1460 230 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {5 fF, 60 um of Metal2
over the mirror gates} 1610 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 170 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 1600 230 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1740 200 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
T {3 fF, 30 um of Metal1
from XM2 to the resistor} 1750 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1740 170 0 0 {name=l24 lab=RS}
C {lab_pin.sym} 1740 230 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
T {2 fF, 20 um of Metal1
at the kick gate} 1890 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 170 0 0 {name=l26 lab=START}
C {lab_pin.sym} 1880 230 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
T {2 fF, 20 um of Metal1
to the foot switch} 2030 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 2020 230 0 0 {name=l29 lab=VSS}
