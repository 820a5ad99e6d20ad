* ----------------------------------------------------------------------
* himra_stack.cir    current-reused common-gate input stack
* ----------------------------------------------------------------------
.subckt himra_stack RFIN DN DP GN OUTC VSS

* input coupling
XCIN   RFIN XS   cap_cmim w=58u l=58u m=1                       $ 5 pF half of Cin, 10 pF keeps the series reactance under 8 ohm
XCIN2  RFIN XS   cap_cmim w=58u l=58u m=1                       $ second half of Cin

* common-gate pair
XMN    DN   GN   XS  VSS sg13_lv_nmos w=120u l=0.3u ng=12 m=1    $ L 0.3 um for headroom, 10 um fingers, 1/12 in the replica
XMP    DP   VSS  XS  XS  sg13_lv_pmos w=240u l=0.13u ng=24 m=1   $ minimum L, well on XS, 10 um fingers, 1/12 in the replica

* gate decoupling
XCDEC  GN   VSS  cap_cmim w=58u l=58u m=1                       $ half of Cdec, 10 pF holds GN to 5% of v(XS)
XCDEC2 GN   VSS  cap_cmim w=58u l=58u m=1                       $ second half of Cdec

* tank trims
XCTN   DN   VSS  cap_cmim w=22u l=22u m=1                       $ resonates LTN at 2.2 GHz with the drain and Ccn
XCTP   DP   VSS  cap_cmim w=22u l=22u m=1                       $ resonates LTP at 2.2 GHz with the drain and Ccp

* output combiner
XCCN   DN   OUTC cap_cmim w=16u l=16u m=1                       $ Ccn, about 10 times the buffer input
XCCP   DP   OUTC cap_cmim w=16u l=16u m=1                       $ Ccp, equal to Ccn

* wire load estimates
XCWXS  XS   VSS  cparasitic C=20f
XCNWXS XS   VSS  cparasitic C=30f                              $ n-well of MP to substrate
XCWDN  DN   VSS  cparasitic C=10f
XCWDP  DP   VSS  cparasitic C=10f
XCWOC  OUTC VSS  cparasitic C=10f
XCWGN  GN   VSS  cparasitic C=5f
.ends himra_stack
