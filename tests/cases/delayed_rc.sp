Delayed RC two-port for the ac measurement
* ----------------------------------------------------------------------
* delayed_rc.sp    known input network and a turning phase
* ----------------------------------------------------------------------
* The input is the 100 fF pad, 10 pF in series and 50 ohm with 400 fF at
* xs. The output is 4 v(xs) delayed by 10 ns through a matched line, so
* its phase turns 1.6 rad between points of a 200-a-decade sweep and a
* chord between grid points reads the magnitude low.

.subckt stack rfin tap vss
CPAD  rfin vss  100f
CIN   rfin xs   10p
RXS   xs   vss  50
CXS   xs   vss  400f
RTAP  xs   tap  1
.ends stack

.subckt core rfin out vss
Xstack rfin xs vss stack
EAMP  drive vss  xs vss 8
RDRV  drive line 50
TLINE line  vss  out vss z0=50 td=10n
RLOAD out  vss  50
RGN1  xs   gn   3e6
RGN2  gn   vss  1e6
.ends core

.subckt twoport rfin out vss
Xcore rfin out vss core
.ends twoport

VSRC  src   0    dc 0 ac 2
RSRC  src   rfin 50
XDUT  rfin  rfout 0 twoport

.control
set wr_singlescale
set wr_vecnames
ac dec 200 1e8 1e10
wrdata ac.txt v(rfin) i(vsrc) v(rfout) v(xdut.xcore.xstack.xs)
ac lin 1 2.2e9 2.2e9
wrdata ac_2g2.txt v(rfin) i(vsrc) v(rfout) v(xdut.xcore.gn) v(xdut.xcore.xstack.xs)
.endc
.end
