v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_buffer    source-follower buffer into mixer gate load} 0 -480 0 0 0.4 0.4 {}
T {gate bias} 120 -410 0 0 0.3 0.3 {}
T {sink reference} 600 -410 0 0 0.3 0.3 {}
T {follower} 960 -410 0 0 0.3 0.3 {}
T {sink} 1100 -170 0 0 0.3 0.3 {}
T {NBIAS is left unconnected. The sink copies a local diode fed from PBIAS,
so its 68 fingers hang no gate load on the reference.} 40 470 0 0 0.2 0.2 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=OUTC}
C {iopin.sym} 1200 -200 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 0 -100 0 1 {name=p3 lab=PBIAS}
C {iopin.sym} 0 480 0 1 {name=p4 lab=NBIAS}
C {iopin.sym} 0 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p6 lab=VSS}
N 0 -360 1000 -360 {lab=VDD}
N 0 400 200 400 {lab=VSS}
N 200 400 480 400 {lab=VSS}
N 480 400 680 400 {lab=VSS}
N 680 400 860 400 {lab=VSS}
N 860 400 1000 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -190 0 0 {name=M5b w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second unit in series} 130 -215 0 1 0.15 0.15 {}
N 200 -220 200 -235 {lab=VDD}
C {lab_pin.sym} 200 -235 0 0 {name=l1 lab=VDD}
N 200 -190 210 -190 {lab=VDD}
N 210 -190 210 -220 {lab=VDD}
N 210 -220 200 -220 {lab=VDD}
N 200 -160 200 -100 {lab=STACK}
C {lab_pin.sym} 200 -130 0 0 {name=l2 lab=STACK}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -70 0 0 {name=M5a w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two stacked units, 5 uA} 130 -50 0 1 0.15 0.15 {}
N 200 -70 210 -70 {lab=VDD}
N 210 -70 210 -190 {lab=VDD}
N 0 -100 140 -100 {lab=PBIAS}
N 140 -190 140 -100 {lab=PBIAS}
N 140 -100 140 -70 {lab=PBIAS}
N 140 -190 160 -190 {lab=PBIAS}
N 140 -70 160 -70 {lab=PBIAS}
N 200 -40 200 0 {lab=BIAS}
N 200 0 200 40 {lab=BIAS}
N 200 0 360 0 {lab=BIAS}
N 360 0 480 0 {lab=BIAS}
C {lab_wire.sym} 300 0 0 0 {name=l3 lab=BIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 70 0 0 {name=M6 w=3.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one follower finger} 130 90 0 1 0.15 0.15 {}
N 200 0 120 0 {lab=BIAS}
N 120 0 120 70 {lab=BIAS}
N 120 70 160 70 {lab=BIAS}
N 200 70 260 70 {lab=VSS}
C {lab_pin.sym} 260 70 0 1 {name=l4 lab=VSS}
N 200 100 200 130 {lab=REPLICA}
C {lab_pin.sym} 200 115 0 1 {name=l5 lab=REPLICA}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=R3 w=0.5u l=184u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {94 kohm, RFOUT near 0.35 V} 130 170 0 1 0.15 0.15 {}
N 200 190 200 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 30 0 0 {name=C3 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pF, shorts XR3 noise} 495 75 0 0 0.15 0.15 {}
N 480 60 480 400 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 360 -130 2 1 {name=R4 w=0.5u l=24u m=1 b=0 body=VSS model=rhigh spiceprefix=X}
T {78 kohm, little noise current into OUTC} 375 -60 0 0 0.15 0.15 {}
N 360 -100 360 0 {lab=BIAS}
N 360 -160 360 -280 {lab=OUTC}

C {sg13g2_pr/sg13_lv_pmos.sym} 660 -170 0 0 {name=M3 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, 10 uA} 700 -130 0 0 0.15 0.15 {}
N 600 -170 640 -170 {lab=PBIAS}
C {lab_pin.sym} 600 -170 0 0 {name=l6 lab=PBIAS}
N 680 -200 680 -215 {lab=VDD}
C {lab_pin.sym} 680 -215 0 0 {name=l7 lab=VDD}
N 680 -170 690 -170 {lab=VDD}
N 690 -170 690 -200 {lab=VDD}
N 690 -200 680 -200 {lab=VDD}
N 680 -140 680 -110 {lab=MIRROR}
N 680 -110 680 -80 {lab=MIRROR}
N 680 -80 680 -60 {lab=MIRROR}
N 680 -80 620 -80 {lab=MIRROR}
N 620 -80 620 -30 {lab=MIRROR}
N 620 -30 640 -30 {lab=MIRROR}
N 680 -110 860 -110 {lab=MIRROR}
N 860 -110 960 -110 {lab=MIRROR}
C {lab_wire.sym} 800 -110 0 0 {name=l8 lab=MIRROR}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -30 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one sink finger} 690 6 0 0 0.15 0.15 {}
N 680 -30 740 -30 {lab=VSS}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VSS}
N 680 0 680 30 {lab=DIODE}
C {lab_pin.sym} 680 15 0 0 {name=l10 lab=DIODE}
C {sg13g2_pr/rppd.sym} 680 60 0 0 {name=R2 w=1u l=76u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {19.7 kohm, trimmed for 600 uA sink} 695 110 0 0 0.15 0.15 {}
N 680 90 680 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 860 -80 0 0 {name=C2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pF, filters reference noise} 875 -20 0 0 0.15 0.15 {}
N 860 -50 860 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 -280 0 0 {name=M1 w=54u l=0.13u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm for noise, Cgd holds Cin to 40 fF} 1010 -244 0 0 0.15 0.15 {}
N 0 -280 360 -280 {lab=OUTC}
N 360 -280 960 -280 {lab=OUTC}
N 1000 -360 1000 -310 {lab=VDD}
N 1000 -280 1060 -280 {lab=VSS}
C {lab_pin.sym} 1060 -280 0 1 {name=l11 lab=VSS}
N 1000 -250 1000 -200 {lab=RFOUT}
N 1000 -200 1000 -140 {lab=RFOUT}
N 1000 -200 1200 -200 {lab=RFOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -110 0 0 {name=M2 w=34u l=0.13u ng=68 m=1 model=sg13_lv_nmos spiceprefix=X}
T {68 fingers of XM4, short L for low off leakage} 1010 -74 0 0 0.15 0.15 {}
N 1000 -110 1060 -110 {lab=VSS}
C {lab_pin.sym} 1060 -110 0 1 {name=l12 lab=VSS}
N 1000 -80 1000 -20 {lab=DEGEN}
C {lab_pin.sym} 1000 -50 0 0 {name=l13 lab=DEGEN}
C {sg13g2_pr/rppd.sym} 1000 10 0 0 {name=R1 w=20u l=22u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {290 ohm, 0.18 V drop sets sink noise} 1015 60 0 0 0.15 0.15 {}
N 1000 40 1000 400 {lab=VSS}
