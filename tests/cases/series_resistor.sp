Series resistor two-port for the ac measurement
* ----------------------------------------------------------------------
* series_resistor.sp    known two-port for meas/ac.py
* ----------------------------------------------------------------------
* A 50 ohm series resistor into a 50 ohm load gives Zin = 100 ohm, so
* S11 = 1/3 (-9.542 dB), and the output is 2/3 of the available voltage
* (-3.522 dB).  The inner nodes copy the measured names: xs follows the
* output and gn sits at a quarter of it, so gn_over_xs = 0.25.

.subckt stack rfin out vss
RSER  rfin out  50
RXS1  out  xs   1
RXS2  xs   vss  1e12
.ends stack

.subckt core rfin out vss
Xstack rfin out vss stack
RGN1  out  gn   3e6
RGN2  gn   vss  1e6
.ends core

.subckt twoport rfin out vss
Xcore rfin out vss core
.ends twoport

VSRC  src   0    dc 0 ac 2
RSRC  src   rfin 50
XDUT  rfin  rfout 0 twoport
RLOAD rfout 0    50

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e8 1e10
wrdata ac.txt v(rfin) i(vsrc) v(rfout) v(xdut.xcore.xstack.xs)
ac lin 1 2.2e9 2.2e9
wrdata ac_2g2.txt v(rfin) i(vsrc) v(rfout) v(xdut.xcore.gn) v(xdut.xcore.xstack.xs)
.endc
.end
