v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=inout}
L 4 -100 0 -80 0 {}
T {EN} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BYP dir=inout}
L 4 -100 20 -80 20 {}
T {BYP} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=inout}
L 4 -100 40 -80 40 {}
T {ENB} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=STOP dir=inout}
L 4 -100 60 -80 60 {}
T {STOP} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=GN dir=inout}
L 4 -100 80 -80 80 {}
T {GN} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=PBIAS dir=inout}
L 4 -100 100 -80 100 {}
T {PBIAS} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=NBIAS dir=inout}
L 4 -100 120 -80 120 {}
T {NBIAS} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VDD dir=inout}
L 4 -100 140 -80 140 {}
T {VDD} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VSS dir=inout}
L 4 -100 160 -80 160 {}
T {VSS} -75 155 0 0 0.15 0.15 {}
T {@symname} -75 185 0 0 0.2 0.2 {}
T {@name} -75 -35 0 0 0.2 0.2 {}
