* ----------------------------------------------------------------------
* split_core.inc    the LNA again, each block on its own supply
* ----------------------------------------------------------------------
* The power and startup benches include this copy for the supply current of
* each block and for the replica's current at RRET. It wires the blocks as
* himra_core and himra do. Each source holds VDD in the operating point and
* 0 V in the transient, so the copy loads no transient, and the capacitors
* that carry no DC current (wire estimates, pad, load) are left out.

* block supplies
VSSTACK  sstack  0  dc {vdd} pwl(0 0)
VSREF    sref    0  dc {vdd} pwl(0 0)
VSBIAS   sbias   0  dc {vdd} pwl(0 0)
VSBUFFER sbuffer 0  dc {vdd} pwl(0 0)
VSPD     spd     0  dc {vdd} pwl(0 0)
VSBYPASS sbypass 0  dc {vdd} pwl(0 0)
VSEN     sen_in  0  dc {vdd} pwl(0 0)
RSEN     sen_in  sen 1k
VSBYP    sbyp    0  0

* replica return, 0 V to read its current
VSRRET   srret   0  0

* blocks
Xsstack  srfin sdn sdp sgn soutc 0                    himra_stack
Xsref    spbias snbias senb sref 0                    himra_ref
Xsbias   spbias snbias sgn sgn sstop srret sbias 0    himra_bias
Xsbuffer soutc srfout spbias snbias sfeed sfeed sbuffer 0 himra_buffer
Xspd     sen sbyp senb sstop sgn spbias snbias spd 0  himra_pd
Xsbypass srfin soutc sbyp senb sbypass 0            himra_bypass

* tanks and quiet port
LSTN     sstack stn  7n
RSTN     stn    sdn  9.676
LSTP     sdp    stp  7n
RSTP     stp    0    9.676
RSSRC    0      srfin 50

.nodeset v(spbias)={vdd - 0.5} v(snbias)=0.35 v(sgn)=0.9
