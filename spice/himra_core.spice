* ----------------------------------------------------------------------
* himra_core.spice    HIMRA core, the five analog blocks
* ----------------------------------------------------------------------
.subckt himra_core RFIN DN DP RFOUT EN VDD VSS
Xstack  RFIN DN DP GN OUTC VSS            himra_stack
Xref    PBIAS NBIAS ENB VDD VSS           himra_ref
Xbias   PBIAS NBIAS GN GN ENB VDD VSS     himra_bias
Xbuffer OUTC RFOUT PBIAS NBIAS VDD VSS    himra_buffer
Xpd     EN ENB GN PBIAS NBIAS VDD VSS     himra_pd
.ends himra_core
