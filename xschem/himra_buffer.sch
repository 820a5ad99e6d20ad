v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_buffer    push-pull source follower into mixer gate load} 0 -480 0 0 0.4 0.4 {}
T {replica of the follower pair} 60 -410 0 0 0.3 0.3 {}
T {NMOS follower} 960 -410 0 0 0.3 0.3 {}
T {PMOS follower} 1180 -330 0 0 0.3 0.3 {}
T {XM6 and XM8 are single fingers of XM1 and XM7 in series, fed 10 uA by XM5, so BIAS
holds OUTC where both followers run at the replica's density, about 300 uA each at tt.
The pair sits in series from VDD to VSS with no sink, and XM7's gate follows OUTC through
XC4, so the pull grows on the falling edge instead of slewing at a fixed current. At
ss_cold the two gate-source voltages leave XM5 little headroom and the pair runs near
90 uA, which costs gain but no compression. NBIAS is left unconnected.} 40 470 0 0 0.2 0.2 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=OUTC}
C {iopin.sym} 1400 -200 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 0 -190 0 1 {name=p3 lab=PBIAS}
C {iopin.sym} 0 480 0 1 {name=p4 lab=NBIAS}
C {iopin.sym} 0 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p6 lab=VSS}
N 0 -360 1000 -360 {lab=VDD}
N 0 400 200 400 {lab=VSS}
N 200 400 360 400 {lab=VSS}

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

C {sg13g2_pr/sg13_lv_nmos.sym} 980 -280 0 0 {name=M1 w=72u l=0.13u ng=30 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {30 fingers of 2.4 um, gm for noise} 1010 -244 0 0 0.15 0.15 {}
N 0 -280 360 -280 {lab=OUTC}
N 360 -280 960 -280 {lab=OUTC}
N 1000 -360 1000 -310 {lab=VDD}
N 1000 -280 1060 -280 {lab=VSS}
C {lab_pin.sym} 1060 -280 0 1 {name=l12 lab=VSS}
N 1000 -250 1000 -200 {lab=RFOUT}
N 1000 -200 1240 -200 {lab=RFOUT}
N 1240 -200 1250 -200 {lab=RFOUT}
N 1250 -200 1400 -200 {lab=RFOUT}

C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -170 0 0 {name=M7 w=45u l=0.13u ng=30 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {30 fingers of 1.5 um, well on RFOUT} 1260 -130 0 0 0.15 0.15 {}
N 1240 -170 1250 -170 {lab=RFOUT}
N 1250 -170 1250 -200 {lab=RFOUT}
N 1240 -140 1240 -110 {lab=VSS}
C {lab_pin.sym} 1240 -110 0 1 {name=l15 lab=VSS}
N 1160 -170 1200 -170 {lab=PGATE}
C {lab_wire.sym} 1180 -170 0 0 {name=l16 lab=PGATE}
C {sg13g2_pr/cap_cmim.sym} 1160 -220 0 0 {name=C4 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {0.6 pF, bottom plate on PGATE} 1060 -235 0 1 0.15 0.15 {}
N 1160 -250 1160 -270 {lab=OUTC}
C {lab_pin.sym} 1160 -270 0 0 {name=l17 lab=OUTC}
N 1160 -190 1160 -170 {lab=PGATE}
C {sg13g2_pr/rhigh.sym} 1160 -110 0 0 {name=R5 w=0.5u l=24u m=1 b=0 body=VSS model=rhigh spiceprefix=X}
T {78 kohm, gate held at VSS} 1060 -90 0 1 0.15 0.15 {}
N 1160 -170 1160 -140 {lab=PGATE}
N 1160 -80 1160 -60 {lab=VSS}
C {lab_pin.sym} 1160 -60 0 0 {name=l18 lab=VSS}
