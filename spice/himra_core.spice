* ----------------------------------------------------------------------
* himra_core.spice    HIMRA core, the five analog blocks
* ----------------------------------------------------------------------
.subckt himra_core RFIN DN DP RFOUT EN VDD VSS
Xstack  RFIN DN DP GN OUTC VSS                   himra_stack
Xref    PBIAS NBIAS ENB VDD VSS                  himra_ref
Xbias   PBIAS NBIAS GN GN ENB VSS VDD VSS        himra_bias
Xbuffer OUTC RFOUT PBIAS NBIAS FEED FEED VDD VSS himra_buffer
Xpd     EN ENB GN PBIAS NBIAS VDD VSS            himra_pd

* wire estimates between the blocks
* They stand until the core is drawn and extracted.
XWOUTC  OUTC  VSS cparasitic C=10f    $ 60 um of Metal3, 3 um wide, stack to follower gate
XWGN    GN    VSS cparasitic C=20f    $ 150 um of Metal2, bias cell to MN and Cdec
XWRFOUT RFOUT VSS cparasitic C=10f    $ 60 um of Metal3, 3 um wide, follower to the core edge
XWPBIAS PBIAS VSS cparasitic C=15f    $ 150 um of Metal2, reference to bias, buffer and pd cells
XWNBIAS NBIAS VSS cparasitic C=15f    $ 150 um of Metal2, reference to bias, buffer and pd cells
XWENB   ENB   VSS cparasitic C=10f    $ 100 um of Metal2, pd cell to reference and bias header
XWDN    DN    VSS cparasitic C=30f    $ 280 um of TopMetal1, 6 um wide, stack to LTN beside the core
XWDP    DP    VSS cparasitic C=30f    $ 280 um of TopMetal1, 6 um wide, stack to LTP beside the core
XWRFIN  RFIN  VSS cparasitic C=15f    $ 120 um of TopMetal1, 10 um wide, pad to Cin
.ends himra_core
