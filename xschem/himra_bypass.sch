v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_bypass    bypass switches, termination and their driver} 0 -600 0 0 0.4 0.4 {}
T {series T from RFIN to OUTC} 160 -520 0 0 0.3 0.3 {}
T {termination} 160 -100 0 0 0.3 0.3 {}
T {driver} 160 160 0 0 0.3 0.3 {}
T {Every switch sits at 0 V DC, so a gate at VDD turns it fully on.
In the amplifier mode MSH grounds MID, and OUTC sees only MS2's
off capacitance in series with CB. The switches use the kit's
quasi-static card: the RF card's channel sections stopped every
transient as a switch turned on at 0 V across it.} 160 -480 0 0 0.18 0.18 {}
C {iopin.sym} 0 -360 0 1 {name=p1 lab=RFIN}
C {iopin.sym} 1100 -360 0 0 {name=p2 lab=OUTC}
C {iopin.sym} 0 240 0 1 {name=p3 lab=BYP}
C {iopin.sym} 0 480 0 1 {name=p4 lab=ENB}
C {iopin.sym} 0 -560 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 640 0 1 {name=p6 lab=VSS}
N 0 -560 60 -560 {lab=VDD}
C {lab_pin.sym} 60 -560 0 1 {name=l1 lab=VDD}
N 0 640 60 640 {lab=VSS}
C {lab_pin.sym} 60 640 0 1 {name=l2 lab=VSS}

N 0 -360 120 -360 {lab=RFIN}
N 120 -360 220 -360 {lab=RFIN}
N 220 -360 220 -330 {lab=RFIN}
N 120 -360 120 -30 {lab=RFIN}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MS1 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 fingers of 5 um: 31 ohm on, 13 fF off} 240 -340 0 0 0.15 0.15 {}
N 150 -300 180 -300 {lab=BON}
C {lab_pin.sym} 150 -300 0 0 {name=l3 lab=BON}
N 220 -300 260 -300 {lab=VSS}
C {lab_pin.sym} 260 -300 0 1 {name=l4 lab=VSS}
N 220 -270 220 -240 {lab=MID}
N 220 -240 420 -240 {lab=MID}
N 420 -240 500 -240 {lab=MID}
N 500 -240 500 -360 {lab=MID}
N 500 -360 620 -360 {lab=MID}
N 620 -360 620 -330 {lab=MID}
C {lab_wire.sym} 320 -240 0 0 {name=l5 lab=MID}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MSH w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {carries only the off
switches' current} 440 -170 0 0 0.15 0.15 {}
N 420 -240 420 -210 {lab=MID}
N 350 -180 380 -180 {lab=BONB}
C {lab_pin.sym} 350 -180 0 0 {name=l6 lab=BONB}
N 420 -180 440 -180 {lab=VSS}
N 440 -180 440 -150 {lab=VSS}
N 420 -150 440 -150 {lab=VSS}
N 420 -150 420 -120 {lab=VSS}
C {lab_pin.sym} 420 -120 0 0 {name=l7 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MS2 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 fingers of 5 um: 62 ohm on, 7 fF off;
each fF at OUTC costs about 0.03 dB
of gain at ss_cold} 640 -250 0 0 0.15 0.15 {}
N 550 -300 580 -300 {lab=BON}
C {lab_pin.sym} 550 -300 0 0 {name=l8 lab=BON}
N 620 -300 660 -300 {lab=VSS}
C {lab_pin.sym} 660 -300 0 1 {name=l9 lab=VSS}
N 620 -270 620 -200 {lab=BLK}
N 620 -200 800 -200 {lab=BLK}
N 800 -200 800 -270 {lab=BLK}
C {lab_wire.sym} 700 -200 0 0 {name=l10 lab=BLK}

C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CB w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {1 pF, -j72 ohm at 2.2 GHz
against about 0.4 kohm at OUTC;
bottom plate on BLK} 820 -290 0 0 0.15 0.15 {}
N 800 -330 800 -360 {lab=OUTC}

C {sg13g2_pr/sg13_lv_nmos.sym} 940 -170 0 0 {name=MHOLD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds BLK at 0 V while EN is low, so that
OUTC's fall at power-down cannot pull it under
VSS; with EN high BLK floats and follows OUTC,
so CB needs no charge at start-up} 980 -180 0 0 0.15 0.15 {}
N 800 -200 960 -200 {lab=BLK}
N 880 -170 920 -170 {lab=ENB}
C {lab_pin.sym} 880 -170 0 0 {name=l53 lab=ENB}
N 960 -170 1000 -170 {lab=VSS}
C {lab_pin.sym} 1000 -170 0 1 {name=l54 lab=VSS}
N 960 -140 960 -120 {lab=VSS}
C {lab_pin.sym} 960 -120 0 0 {name=l52 lab=VSS}
N 800 -360 1100 -360 {lab=OUTC}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MST w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MS1, its drain junction
is the only load it puts on RFIN} 140 -40 0 0 0.15 0.15 {}
N 40 0 80 0 {lab=BON}
C {lab_pin.sym} 40 0 0 0 {name=l11 lab=BON}
N 120 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 1 {name=l12 lab=VSS}
N 120 30 120 60 {lab=TERM}
C {lab_wire.sym} 120 45 0 1 {name=l13 lab=TERM}

C {sg13g2_pr/rppd.sym} 120 90 0 0 {name=RT w=6u l=0.5u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {about 31 ohm, 62 ohm with MST, 50 ohm
with the series path beside it} 140 80 0 0 0.15 0.15 {}
N 120 120 120 140 {lab=VSS}
C {lab_pin.sym} 120 140 0 0 {name=l14 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, one gate load on the pin} 240 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 210 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 240 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 330 0 0 {name=MBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 220 360 0 0 {name=l18 lab=VSS}
N 0 240 140 240 {lab=BYP}
N 140 240 180 240 {lab=BYP}
N 140 240 140 330 {lab=BYP}
N 140 330 180 330 {lab=BYP}
N 220 270 220 285 {lab=BYPB}
N 220 285 220 300 {lab=BYPB}
N 220 285 260 285 {lab=BYPB}
C {lab_pin.sym} 260 285 0 1 {name=l19 lab=BYPB}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MNP1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR of BYPB and ENB, series PMOS
twice the width, for a mid-rail trip} 440 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 210 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 420 240 0 1 {name=l21 lab=VDD}
N 350 240 380 240 {lab=ENB}
C {lab_pin.sym} 350 240 0 0 {name=l22 lab=ENB}
N 420 270 420 300 {lab=NORP}
C {lab_wire.sym} 420 285 0 1 {name=l23 lab=NORP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 330 0 0 {name=MNP2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l24 lab=VDD}
N 350 330 380 330 {lab=BYPB}
C {lab_pin.sym} 350 330 0 0 {name=l25 lab=BYPB}
N 420 360 420 390 {lab=BON}
N 420 390 560 390 {lab=BON}
N 420 390 420 420 {lab=BON}
N 560 390 560 420 {lab=BON}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MNN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l27 lab=VSS}
N 0 480 200 480 {lab=ENB}
N 200 480 200 450 {lab=ENB}
N 200 450 380 450 {lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 450 0 0 {name=MNN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 450 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 560 480 0 0 {name=l29 lab=VSS}
N 490 450 520 450 {lab=BYPB}
C {lab_pin.sym} 490 450 0 0 {name=l30 lab=BYPB}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MOP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSH's gate, about 25 fF} 740 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 390 0 0 {name=MON w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 720 420 0 0 {name=l34 lab=VSS}
N 560 390 640 390 {lab=BON}
N 640 300 640 390 {lab=BON}
N 640 300 680 300 {lab=BON}
N 640 390 680 390 {lab=BON}
C {lab_wire.sym} 600 390 0 0 {name=l35 lab=BON}
N 720 330 720 345 {lab=BONB}
N 720 345 720 360 {lab=BONB}
N 720 345 760 345 {lab=BONB}
C {lab_pin.sym} 760 345 0 1 {name=l36 lab=BONB}
T {BON drives MS1, MS2 and MST, about
0.15 pF, within 1 ns from the NOR} 740 420 0 0 0.15 0.15 {}
