v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_pd    power-down switches on the enable and bypass pins} 0 -340 0 0 0.4 0.4 {}
T {enable inverter} 100 -270 0 0 0.3 0.3 {}
T {bias clamps} 480 -270 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=EN}
C {iopin.sym} 360 0 0 0 {name=p2 lab=ENB}
C {iopin.sym} 1000 0 0 0 {name=p3 lab=GN}
C {iopin.sym} 1000 -40 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} 1000 40 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} 0 -220 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 220 0 1 {name=p7 lab=VSS}
C {iopin.sym} 0 420 0 1 {name=p8 lab=BYP}
C {iopin.sym} 1000 420 0 0 {name=p9 lab=STOP}
N 0 -220 180 -220 {lab=VDD}
N 180 -220 540 -220 {lab=VDD}
N 0 220 180 220 {lab=VSS}
N 180 220 540 220 {lab=VSS}
N 540 220 800 220 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 160 -70 0 0 {name=MIP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives three gates in under 1 ns} 190 -34 0 0 0.15 0.15 {}
N 180 -220 180 -100 {lab=VDD}
N 180 -70 190 -70 {lab=VDD}
N 190 -70 190 -100 {lab=VDD}
N 190 -100 180 -100 {lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 70 0 0 {name=MIN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width for a mid-rail trip} 190 106 0 0 0.15 0.15 {}
N 180 100 180 220 {lab=VSS}
N 180 70 190 70 {lab=VSS}
N 190 70 190 100 {lab=VSS}
N 190 100 180 100 {lab=VSS}

N 0 0 120 0 {lab=EN}
N 120 -70 120 0 {lab=EN}
N 120 0 120 70 {lab=EN}
N 120 -70 140 -70 {lab=EN}
N 120 70 140 70 {lab=EN}
N 180 -40 180 0 {lab=ENB}
N 180 0 180 40 {lab=ENB}
N 180 0 360 0 {lab=ENB}

C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MPB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lifts about 1 pF of mirror gates} 550 -104 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 -140 0 0 {name=l1 lab=EN}
N 460 -140 500 -140 {lab=EN}
N 540 -220 540 -170 {lab=VDD}
N 540 -140 550 -140 {lab=VDD}
N 550 -140 550 -170 {lab=VDD}
N 550 -170 540 -170 {lab=VDD}
N 540 -110 540 -40 {lab=PBIAS}
N 540 -40 1000 -40 {lab=PBIAS}

C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=MGN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties Cdec in about 10 ns, in power-down and in bypass} 550 176 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 140 0 0 {name=l2 lab=STOP}
N 460 140 500 140 {lab=STOP}
N 540 220 540 170 {lab=VSS}
N 540 140 550 140 {lab=VSS}
N 550 140 550 170 {lab=VSS}
N 550 170 540 170 {lab=VSS}
N 540 110 540 0 {lab=GN}
N 540 0 1000 0 {lab=GN}

C {sg13g2_pr/sg13_lv_nmos.sym} 780 140 0 0 {name=MNB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, NBIAS carries under 1 pF} 810 176 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 140 0 0 {name=l3 lab=ENB}
N 720 140 760 140 {lab=ENB}
N 800 220 800 170 {lab=VSS}
N 800 140 810 140 {lab=VSS}
N 810 140 810 170 {lab=VSS}
N 810 170 800 170 {lab=VSS}
N 800 110 800 40 {lab=NBIAS}
N 800 40 1000 40 {lab=NBIAS}

T {wire estimates} 1100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1120 200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {5 fF, 40 um of Metal2
from the EN pin to the gates} 1130 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 170 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 1120 230 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
T {3 fF, 30 um of Metal1
from the inverter to the clamps} 1290 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 170 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1280 230 0 0 {name=l23 lab=VSS}

T {stack stop: ENB or BYP} 100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 380 0 0 {name=MRP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair twice the inverter's PMOS} 190 416 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 380 0 0 {name=l4 lab=ENB}
N 100 380 140 380 {lab=ENB}
C {lab_pin.sym} 180 350 0 1 {name=l5 lab=VDD}
N 180 380 190 380 {lab=VDD}
N 190 380 190 350 {lab=VDD}
N 190 350 180 350 {lab=VDD}
N 180 410 180 450 {lab=RUNP}
C {lab_wire.sym} 180 430 0 1 {name=l6 lab=RUNP}

C {sg13g2_pr/sg13_lv_pmos.sym} 160 480 0 0 {name=MRP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 420 60 420 {lab=BYP}
N 60 420 60 480 {lab=BYP}
N 60 480 140 480 {lab=BYP}
C {lab_pin.sym} 180 480 0 1 {name=l7 lab=VDD}
N 180 510 180 560 {lab=RUN}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 590 0 0 {name=MRN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {either input pulls RUN low} 190 626 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 590 0 0 {name=l8 lab=ENB}
N 100 590 140 590 {lab=ENB}
N 180 620 180 660 {lab=VSS}
C {lab_pin.sym} 180 660 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 180 590 0 1 {name=l10 lab=VSS}
N 180 560 360 560 {lab=RUN}

C {sg13g2_pr/sg13_lv_nmos.sym} 340 590 0 0 {name=MRN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 590 0 0 {name=l11 lab=BYP}
N 280 590 320 590 {lab=BYP}
N 360 620 360 660 {lab=VSS}
C {lab_pin.sym} 360 660 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 360 590 0 1 {name=l13 lab=VSS}
N 360 560 520 560 {lab=RUN}
C {lab_wire.sym} 440 560 0 0 {name=l14 lab=RUN}

C {sg13g2_pr/sg13_lv_pmos.sym} 620 480 0 0 {name=MSP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the bias cell's two headers, about 0.35 pF} 650 516 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 450 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 640 480 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 620 0 0 {name=MSN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 640 620 0 1 {name=l18 lab=VSS}
N 520 560 560 560 {lab=RUN}
N 560 480 560 560 {lab=RUN}
N 560 560 560 620 {lab=RUN}
N 560 480 600 480 {lab=RUN}
N 560 620 600 620 {lab=RUN}
N 640 510 640 550 {lab=STOP}
N 640 550 640 590 {lab=STOP}
N 640 550 1000 550 {lab=STOP}
N 1000 420 1000 550 {lab=STOP}

C {sg13g2_pr/cap_cpara.sym} 1440 200 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
T {3 fF, 30 um of Metal1
from the stop gate to the clamp} 1450 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1440 170 0 0 {name=l24 lab=STOP}
C {lab_pin.sym} 1440 230 0 0 {name=l25 lab=VSS}
