v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_buffer    push-pull source follower into mixer gate load} 0 -480 0 0 0.4 0.4 {}
T {replica feed} 60 -410 0 0 0.3 0.3 {}
T {NMOS follower} 960 -410 0 0 0.3 0.3 {}
T {PMOS follower} 1180 -330 0 0 0.3 0.3 {}
T {XM6 and XM8 are single fingers of XM1 and XM7. XM9 sets the replica current, and XM10
follows SENSE back to the replica gate, so the pair runs 45 times the replica current at
every corner. XM6 drains into SENSE instead of BIAS because a source into BIAS would have
only 30 mV of headroom at ss_cold. The loop is closed outside the cell, where FEED meets
BIAS, so that a testbench can break it. NBIAS is left unconnected.} 40 470 0 0 0.2 0.2 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=OUTC}
C {iopin.sym} 1400 -200 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 0 -190 0 1 {name=p3 lab=PBIAS}
C {iopin.sym} 0 480 0 1 {name=p4 lab=NBIAS}
C {iopin.sym} 0 -130 0 1 {name=p7 lab=FEED}
C {iopin.sym} 0 160 0 1 {name=p8 lab=BIAS}
N 0 160 60 160 {lab=BIAS}
C {lab_pin.sym} 60 160 0 1 {name=l10 lab=BIAS}
C {iopin.sym} 0 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p6 lab=VSS}
N 0 -360 1000 -360 {lab=VDD}
N 0 400 700 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -190 0 0 {name=M5 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA, feeds XM10} 130 -215 0 1 0.15 0.15 {}
N 200 -360 200 -220 {lab=VDD}
N 200 -190 210 -190 {lab=VDD}
N 210 -190 210 -220 {lab=VDD}
N 210 -220 200 -220 {lab=VDD}
N 0 -190 160 -190 {lab=PBIAS}
N 200 -160 200 -100 {lab=FEED}
N 0 -130 200 -130 {lab=FEED}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -70 0 0 {name=M10 w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, so its V_SG stays under XM6's V_GS} 130 -45 0 1 0.15 0.15 {}
N 200 -70 210 -70 {lab=FEED}
N 210 -70 210 -100 {lab=FEED}
N 210 -100 200 -100 {lab=FEED}
N 160 -70 140 -70 {lab=SENSE}
C {lab_pin.sym} 140 -70 0 0 {name=l2 lab=SENSE}
N 200 -40 200 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 420 -190 0 0 {name=M9 w=3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica current, 3/8 of the unit} 470 -215 0 0 0.15 0.15 {}
N 440 -360 440 -220 {lab=VDD}
N 440 -190 450 -190 {lab=VDD}
N 450 -190 450 -220 {lab=VDD}
N 450 -220 440 -220 {lab=VDD}
N 380 -190 400 -190 {lab=PBIAS}
C {lab_pin.sym} 380 -190 0 0 {name=l7 lab=PBIAS}
N 440 -160 440 -100 {lab=SENSE}
N 440 -130 560 -130 {lab=SENSE}
C {lab_wire.sym} 500 -130 0 0 {name=l3 lab=SENSE}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -70 0 0 {name=M6 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one XM1 finger} 470 -45 0 0 0.15 0.15 {}
N 380 -70 400 -70 {lab=BIAS}
C {lab_pin.sym} 380 -70 0 0 {name=l8 lab=BIAS}
N 440 -70 480 -70 {lab=VSS}
C {lab_pin.sym} 480 -70 0 1 {name=l4 lab=VSS}
N 440 -40 440 0 {lab=REPLICA}
C {lab_pin.sym} 440 -20 0 1 {name=l5 lab=REPLICA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 30 0 0 {name=M8 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one XM7 finger, own well} 470 55 0 0 0.15 0.15 {}
N 440 30 450 30 {lab=REPLICA}
N 450 30 450 0 {lab=REPLICA}
N 450 0 440 0 {lab=REPLICA}
N 380 30 400 30 {lab=VSS}
C {lab_pin.sym} 380 30 0 0 {name=l6 lab=VSS}
N 440 60 440 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -100 0 0 {name=C5 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {0.15 pF, dominant pole of the loop} 575 -55 0 0 0.15 0.15 {}
N 560 -70 560 400 {lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C3 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pF, shorts replica noise} 715 -55 0 0 0.15 0.15 {}
N 700 -70 700 400 {lab=VSS}
N 700 -130 700 -160 {lab=BIAS}
C {lab_wire.sym} 700 -145 0 0 {name=l9 lab=BIAS}
C {sg13g2_pr/rhigh.sym} 700 -190 0 0 {name=R4 w=0.5u l=12u m=1 b=0 body=VSS model=rhigh spiceprefix=X}
T {39 kohm, settles OUTC at start-up, little noise into OUTC} 715 -200 0 0 0.15 0.15 {}
N 700 -220 700 -280 {lab=OUTC}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 -280 0 0 {name=M1 w=108u l=0.13u ng=45 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {45 fingers of 2.4 um, low density for the ss_cold headroom} 1010 -244 0 0 0.15 0.15 {}
N 0 -280 700 -280 {lab=OUTC}
N 700 -280 960 -280 {lab=OUTC}
N 1000 -360 1000 -310 {lab=VDD}
N 1000 -280 1060 -280 {lab=VSS}
C {lab_pin.sym} 1060 -280 0 1 {name=l12 lab=VSS}
N 1000 -250 1000 -200 {lab=RFOUT}
N 1000 -200 1240 -200 {lab=RFOUT}
N 1240 -200 1250 -200 {lab=RFOUT}
N 1250 -200 1400 -200 {lab=RFOUT}

C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -170 0 0 {name=M7 w=67.5u l=0.13u ng=45 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {45 fingers of 1.5 um, well on RFOUT} 1260 -130 0 0 0.15 0.15 {}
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
