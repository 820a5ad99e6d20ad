* ----------------------------------------------------------------------
* himra_core.spice    HIMRA core, the analog blocks and the bypass
* ----------------------------------------------------------------------
* The bias loop's headers take STOP, which is high while EN is low or BYP
* is high, so the stack carries no current in either state. The reference
* and the buffer keep running in bypass.
.subckt himra_core RFIN DN DP RFOUT EN BYP VDD VSS
Xstack  RFIN DN DP GN OUTC VSS                   himra_stack
Xref    PBIAS NBIAS ENB VDD VSS                  himra_ref
Xbias   PBIAS NBIAS GN GN STOP VSS VDD VSS       himra_bias
Xbuffer OUTC RFOUT PBIAS NBIAS FEED FEED VDD VSS himra_buffer
Xpd     EN BYP ENB STOP GN PBIAS NBIAS VDD VSS   himra_pd
Xbypass RFIN OUTC BYP ENB VDD VSS                himra_bypass

* wire estimates between the blocks
* They stand until the core is drawn and extracted.
XWOUTC  OUTC  VSS cparasitic C=10f    $ 60 um of Metal3, 3 um wide, stack to follower gate
XWGN    GN    VSS cparasitic C=20f    $ 150 um of Metal2, bias cell to MN and Cdec
XWRFOUT RFOUT VSS cparasitic C=10f    $ 60 um of Metal3, 3 um wide, follower to the core edge
XWPBIAS PBIAS VSS cparasitic C=15f    $ 150 um of Metal2, reference to bias, buffer and pd cells
XWNBIAS NBIAS VSS cparasitic C=15f    $ 150 um of Metal2, reference to bias, buffer and pd cells
XWENB   ENB   VSS cparasitic C=10f    $ 100 um of Metal2, pd cell to reference and bypass driver
XWSTOP  STOP  VSS cparasitic C=10f    $ 100 um of Metal2, pd cell to the bias headers
XWBYP   BYP   VSS cparasitic C=15f    $ 150 um of Metal2, BYP pin to the pd and bypass cells
XWDN    DN    VSS cparasitic C=30f    $ 280 um of TopMetal1, 6 um wide, stack to LTN beside the core
XWDP    DP    VSS cparasitic C=30f    $ 280 um of TopMetal1, 6 um wide, stack to LTP beside the core
XWRFIN  RFIN  VSS cparasitic C=15f    $ 120 um of TopMetal1, 10 um wide, pad to Cin
.ends himra_core
