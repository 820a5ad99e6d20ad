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

* error amplifier
XMEN   TOP  ENB  VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1     $ header, cuts the load off with EN low
XMLD   MIR  MIR  TOP TOP sg13_lv_pmos w=20u l=0.5u ng=2 m=1      $ low Vsg leaves room under a near-VDD input
XMLO   GN   MIR  TOP TOP sg13_lv_pmos w=20u l=0.5u ng=2 m=1      $ mirror output, drives Cdec
XMI1   MIR  X    TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=2 m=1     $ X on the diode side
XMI2   GN   SET  TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=2 m=1     $ set point on the output side
XMT    TAIL NBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 m=1        $ two reference units, 20 uA tail
.ends himra_bias
