v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himra_stack    current-reused common-gate input stack} 0 -420 0 0 0.4 0.4 {}
T {gate decoupling} 100 -340 0 0 0.3 0.3 {}
T {input coupling} 100 120 0 0 0.3 0.3 {}
T {common-gate pair} 420 -340 0 0 0.3 0.3 {}
T {tank trims} 660 -340 0 0 0.3 0.3 {}
T {output combiner} 860 -340 0 0 0.3 0.3 {}
C {iopin.sym} 0 -40 0 1 {name=p1 lab=RFIN}
C {iopin.sym} 1080 -260 0 0 {name=p2 lab=DN}
C {iopin.sym} 1080 260 0 0 {name=p3 lab=DP}
C {iopin.sym} 0 -200 0 1 {name=p4 lab=GN}
C {iopin.sym} 1080 0 0 0 {name=p5 lab=OUTC}
C {iopin.sym} 0 420 0 1 {name=p6 lab=VSS}
N 0 420 460 420 {lab=VSS}
N 460 420 700 420 {lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 140 -170 0 0 {name=CDEC w=58u l=58u m=1 model=cap_cmim spiceprefix=X}
T {half of Cdec, 10 pF holds GN to 5% of v(XS)} 20 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 -170 0 0 {name=CDEC2 w=58u l=58u m=1 model=cap_cmim spiceprefix=X}
T {second half of Cdec} 260 -240 0 0 0.15 0.15 {}
N 0 -200 140 -200 {lab=GN}
N 140 -200 320 -200 {lab=GN}
N 320 -200 440 -200 {lab=GN}
N 440 -200 440 -80 {lab=GN}
N 440 -80 480 -80 {lab=GN}
N 140 -140 140 -120 {lab=VSS}
C {lab_pin.sym} 140 -120 0 1 {name=l1 lab=VSS}
N 320 -140 320 -120 {lab=VSS}
C {lab_pin.sym} 320 -120 0 1 {name=l2 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 160 -10 0 0 {name=CIN w=58u l=58u m=1 model=cap_cmim spiceprefix=X}
T {5 pF half of Cin, 10 pF keeps the series reactance under 8 ohm} 20 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 -10 0 0 {name=CIN2 w=58u l=58u m=1 model=cap_cmim spiceprefix=X}
T {second half of Cin} 300 80 0 0 0.15 0.15 {}
N 0 -40 160 -40 {lab=RFIN}
N 160 -40 340 -40 {lab=RFIN}
N 160 20 340 20 {lab=XS}
N 340 20 520 20 {lab=XS}
C {lab_wire.sym} 440 20 0 0 {name=l3 lab=XS}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MN w=264u l=0.2u ng=24 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {L 0.2 um keeps 100 mV of headroom at ss_cold with less XS capacitance than 0.3 um,
24 fingers of 11 um, two in the replica} 530 -40 0 0 0.15 0.15 {}
N 520 -110 520 -260 {lab=DN}
N 520 -50 520 20 {lab=XS}
N 520 -80 600 -80 {lab=VSS}
C {lab_pin.sym} 600 -80 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 80 0 0 {name=MP w=192u l=0.13u ng=24 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {minimum L, well on XS, 24 fingers of 8 um, two in the replica;
wider adds XS capacitance and drain feedback faster than g_m} 530 120 0 0 0.15 0.15 {}
N 520 20 520 50 {lab=XS}
N 520 80 530 80 {lab=XS}
N 530 80 530 50 {lab=XS}
N 530 50 520 50 {lab=XS}
N 480 80 460 80 {lab=VSS}
N 460 80 460 420 {lab=VSS}
N 520 110 520 260 {lab=DP}

C {sg13g2_pr/cap_cmim.sym} 700 -230 0 0 {name=CTN w=16.7u l=16.7u m=1 model=cap_cmim spiceprefix=X}
T {resonates LTN near 2.2 GHz at ss with the drain, Ccn, route and spiral;
the DN tank sets the noise figure at ss_hot} 680 -310 0 0 0.15 0.15 {}
N 520 -260 700 -260 {lab=DN}
N 700 -260 900 -260 {lab=DN}
N 900 -260 1080 -260 {lab=DN}
N 700 -200 700 -180 {lab=VSS}
C {lab_pin.sym} 700 -180 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 290 0 0 {name=CTP w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
T {resonates LTP below the DN tank; more trim here buys S11
at the slow corners for little noise} 715 335 0 0 0.15 0.15 {}
N 520 260 700 260 {lab=DP}
N 700 260 900 260 {lab=DP}
N 900 260 1080 260 {lab=DP}
N 700 320 700 420 {lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 900 -230 0 0 {name=CCN w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
T {Ccn, about 10 times the buffer input} 915 -185 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 230 2 0 {name=CCP w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
T {Ccp, equal to Ccn} 915 175 0 0 0.15 0.15 {}
N 900 -200 900 0 {lab=OUTC}
N 900 0 900 200 {lab=OUTC}
N 900 0 1080 0 {lab=OUTC}
