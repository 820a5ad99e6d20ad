* ----------------------------------------------------------------------
* himra.spice    HIMRA LNA with its off-core tanks and pad
* ----------------------------------------------------------------------
* The kit has no inductor model, so each tank inductor is a lumped L
* with the series loss that gives Q = 10 at 2.2 GHz (2 pi f L / 10).
* Each inductor's own capacitance is placed at its drain end as 65 fF. That
* lies in the 55 to 85 fF that the kit's Magic coefficients give for a
* 5-turn TopMetal2 spiral of about 240 um, and 20 fF less, the low end of
* the datasheet's drain load, is the 45 fF of a 7 nH spiral that resonates
* near 9 GHz.

.subckt himra RFIN RFOUT EN BYP VDD VSS
Xcore RFIN DN DP RFOUT EN BYP VDD VSS himra_core

* NMOS drain tank
LTN   VDD  TN   7n
RTN   TN   DN   9.676
XCTN  DN   VDD  cparasitic C=65f

* PMOS drain tank
LTP   DP   TP   7n
RTP   TP   VSS  9.676
XCTP  DP   VSS  cparasitic C=65f

* pad estimate
XCPAD RFIN VSS  cparasitic C=100f
.ends himra
