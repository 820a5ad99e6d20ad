* ----------------------------------------------------------------------
* himra_bias.cir    replica bias loop for the stack gate
* ----------------------------------------------------------------------
.subckt himra_bias PBIAS NBIAS GN GREP ENB VDD VSS

* replica feed
XMF    X    PBIAS VDD VDD sg13_lv_pmos w=24u l=1u ng=3 m=1      $ three reference units, 30 uA
XRX    VDD  X    VSS rppd w=1u l=31.5u m=1 b=0                   $ 8.3 kohm adds 28 uA and holds A_X near 3

* replica stack
XMRN   X    GREP XR  VSS sg13_lv_nmos w=10u l=0.3u ng=1 m=1      $ one finger of MN, 1/12 of the stack
XMRP   VSS  VSS  XR  XR  sg13_lv_pmos w=20u l=0.13u ng=2 m=1     $ two fingers of MP, well on its source

* set point
XRSET  VDD  SET  VSS rppd w=1u l=76u m=1 b=0                     $ 20 kohm, SET 0.2 V below VDD at 10 uA
XMSET  SET  NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1        $ one reference unit

* input level shift
* X and SET sit about 0.2 V under VDD. Matched followers move both down
* by one Vgs, so the pair's tail leaves GN room down to about 0.3 V.
XMSX   VDD  X    XL   VSS sg13_lv_nmos w=4u l=1u ng=1 m=1        $ matched to XMSS
XMSXB  XL   NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1        $ one reference unit
XMSS   VDD  SET  SL   VSS sg13_lv_nmos w=4u l=1u ng=1 m=1        $ matched to XMSX
XMSSB  SL   NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1        $ one reference unit

* error amplifier
XMEN   TOP  ENB  VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1     $ header, cuts the load off with EN low
XMLD   MIR  MIR  TOP TOP sg13_lv_pmos w=80u l=0.5u ng=8 m=1      $ weak inversion, saturates within 0.1 V
XMLO   GN   MIR  TOP TOP sg13_lv_pmos w=80u l=0.5u ng=8 m=1      $ mirror output, GN up to VDD - 0.1 V
XMI1   MIR  XL   TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 m=1       $ shifted X on the diode side
XMI2   GN   SL   TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 m=1       $ shifted set point on the output side
XMT    TAIL NBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 m=1        $ two reference units, 20 uA tail
.ends himra_bias
