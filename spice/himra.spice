* ----------------------------------------------------------------------
* himra.spice    HIMRA LNA with its off-core tanks and pad
* ----------------------------------------------------------------------
* The kit has no inductor model, so each tank inductor is a lumped L
* with the series loss that gives Q = 10 at 2.2 GHz (2 pi f L / 10).

.subckt himra RFIN RFOUT EN VDD VSS
Xcore RFIN DN DP RFOUT EN VDD VSS himra_core

* NMOS drain tank
LTN   VDD  TN   7n
RTN   TN   DN   9.676

* PMOS drain tank
LTP   DP   TP   7n
RTP   TP   VSS  9.676

* pad estimate
XCPAD RFIN VSS  cparasitic C=100f
.ends himra
