v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_buffer    push-pull source follower into mixer gate load} 0 -480 0 0 0.4 0.4 {}
T {replica of the follower pair} 60 -410 0 0 0.3 0.3 {}
T {sink reference} 600 -410 0 0 0.3 0.3 {}
T {NMOS follower} 960 -410 0 0 0.3 0.3 {}
T {PMOS follower} 1180 -330 0 0 0.3 0.3 {}
T {sink} 1060 -170 0 0 0.3 0.3 {}
T {XM6 and XM8 are single fingers of XM1 and XM7 in series, fed 10 uA by XM5. The pair
follows at the same densities, so XM7 carries about 60 uA and XM1 about 310 uA, of which
XM2 sinks 250 uA at 28 times XM4. At the slow corners and 1.14 V the replica runs out of
headroom, BIAS comes within about 30 mV of VDD and XM7 runs down, while the sink keeps
its share. NBIAS is left unconnected.} 40 470 0 0 0.2 0.2 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=OUTC}
C {iopin.sym} 1400 -200 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 0 -190 0 1 {name=p3 lab=PBIAS}
C {iopin.sym} 0 480 0 1 {name=p4 lab=NBIAS}
C {iopin.sym} 0 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p6 lab=VSS}
N 0 -360 1000 -360 {lab=VDD}
N 0 400 200 400 {lab=VSS}
N 200 400 360 400 {lab=VSS}
N 360 400 680 400 {lab=VSS}
N 680 400 860 400 {lab=VSS}
N 860 400 1000 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -190 0 0 {name=M5 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, 10 uA} 130 -215 0 1 0.15 0.15 {}
N 200 -220 200 -235 {lab=VDD}
C {lab_pin.sym} 200 -235 0 0 {name=l1 lab=VDD}
N 200 -190 210 -190 {lab=VDD}
N 210 -190 210 -220 {lab=VDD}
N 210 -220 200 -220 {lab=VDD}
N 0 -190 160 -190 {lab=PBIAS}
N 200 -160 200 -130 {lab=BIAS}
N 200 -130 200 -100 {lab=BIAS}
N 200 -130 360 -130 {lab=BIAS}
C {lab_wire.sym} 290 -130 0 0 {name=l3 lab=BIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -70 0 0 {name=M6 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one XM1 finger} 130 -45 0 1 0.15 0.15 {}
N 200 -130 120 -130 {lab=BIAS}
N 120 -130 120 -70 {lab=BIAS}
N 120 -70 160 -70 {lab=BIAS}
N 200 -70 260 -70 {lab=VSS}
C {lab_pin.sym} 260 -70 0 1 {name=l4 lab=VSS}
N 200 -40 200 0 {lab=REPLICA}
C {lab_pin.sym} 200 -20 0 1 {name=l5 lab=REPLICA}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 30 0 0 {name=M8 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one XM7 finger, own well} 130 55 0 1 0.15 0.15 {}
N 200 30 210 30 {lab=REPLICA}
N 210 30 210 0 {lab=REPLICA}
N 210 0 200 0 {lab=REPLICA}
N 140 30 160 30 {lab=VSS}
C {lab_pin.sym} 140 30 0 0 {name=l6 lab=VSS}
N 200 60 200 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 -100 0 0 {name=C3 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pF, shorts replica noise} 375 -55 0 0 0.15 0.15 {}
N 360 -70 360 400 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 360 -190 0 0 {name=R4 w=0.5u l=24u m=1 b=0 body=VSS model=rhigh spiceprefix=X}
T {78 kohm, little noise current into OUTC} 375 -200 0 0 0.15 0.15 {}
N 360 -160 360 -130 {lab=BIAS}
N 360 -220 360 -280 {lab=OUTC}

C {sg13g2_pr/sg13_lv_pmos.sym} 660 -170 0 0 {name=M3 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, 10 uA} 700 -130 0 0 0.15 0.15 {}
N 600 -170 640 -170 {lab=PBIAS}
C {lab_pin.sym} 600 -170 0 0 {name=l7 lab=PBIAS}
N 680 -200 680 -215 {lab=VDD}
C {lab_pin.sym} 680 -215 0 0 {name=l8 lab=VDD}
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
C {lab_wire.sym} 800 -110 0 0 {name=l9 lab=MIRROR}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -30 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one sink finger} 690 6 0 0 0.15 0.15 {}
N 680 -30 740 -30 {lab=VSS}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=VSS}
N 680 0 680 30 {lab=DIODE}
C {lab_pin.sym} 680 15 0 0 {name=l11 lab=DIODE}
C {sg13g2_pr/rppd.sym} 680 60 0 0 {name=R2 w=1u l=76u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {19.7 kohm, four 19 um units in series} 695 110 0 0 0.15 0.15 {}
N 680 90 680 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 860 -80 0 0 {name=C2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pF, filters reference noise} 875 -20 0 0 0.15 0.15 {}
N 860 -50 860 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 -280 0 0 {name=M1 w=72u l=0.13u ng=30 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {30 fingers of 2.4 um, gm for noise} 1010 -244 0 0 0.15 0.15 {}
N 0 -280 360 -280 {lab=OUTC}
N 360 -280 960 -280 {lab=OUTC}
N 1000 -360 1000 -310 {lab=VDD}
N 1000 -280 1060 -280 {lab=VSS}
C {lab_pin.sym} 1060 -280 0 1 {name=l12 lab=VSS}
N 1000 -250 1000 -200 {lab=RFOUT}
N 1000 -200 1000 -140 {lab=RFOUT}
N 1000 -200 1240 -200 {lab=RFOUT}
N 1240 -200 1250 -200 {lab=RFOUT}
N 1250 -200 1400 -200 {lab=RFOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -110 0 0 {name=M2 w=14u l=0.13u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {28 fingers of XM4, 250 uA} 1010 -74 0 0 0.15 0.15 {}
N 1000 -110 1060 -110 {lab=VSS}
C {lab_pin.sym} 1060 -110 0 1 {name=l13 lab=VSS}
N 1000 -80 1000 -20 {lab=DEGEN}
C {lab_pin.sym} 1000 -50 0 0 {name=l14 lab=DEGEN}
C {sg13g2_pr/rppd.sym} 1000 10 0 0 {name=R1 w=7u l=19u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {700 ohm, seven units of XR2 in parallel} 1015 60 0 0 0.15 0.15 {}
N 1000 40 1000 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -170 0 0 {name=M7 w=9u l=0.13u ng=6 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {6 fingers of 1.5 um, well on RFOUT} 1260 -130 0 0 0.15 0.15 {}
N 1240 -170 1250 -170 {lab=RFOUT}
N 1250 -170 1250 -200 {lab=RFOUT}
N 1240 -140 1240 -110 {lab=VSS}
C {lab_pin.sym} 1240 -110 0 1 {name=l15 lab=VSS}
N 1160 -170 1200 -170 {lab=PGATE}
C {lab_wire.sym} 1180 -170 0 0 {name=l16 lab=PGATE}
C {sg13g2_pr/cap_cmim.sym} 1160 -220 0 0 {name=C4 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
T {0.3 pF, bottom plate on PGATE} 1060 -235 0 1 0.15 0.15 {}
N 1160 -250 1160 -270 {lab=OUTC}
C {lab_pin.sym} 1160 -270 0 0 {name=l17 lab=OUTC}
N 1160 -190 1160 -170 {lab=PGATE}
C {sg13g2_pr/rhigh.sym} 1160 -110 0 0 {name=R5 w=0.5u l=24u m=1 b=0 body=VSS model=rhigh spiceprefix=X}
T {78 kohm, gate held at VSS} 1060 -90 0 1 0.15 0.15 {}
N 1160 -170 1160 -140 {lab=PGATE}
N 1160 -80 1160 -60 {lab=VSS}
C {lab_pin.sym} 1160 -60 0 0 {name=l18 lab=VSS}
