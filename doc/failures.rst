.. ----------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------

=======================
HIMRA design failures
=======================

Each failure met while building the LNA is recorded here with its cause and
its fix, or with the reason it stays open. Figures name the run that gave
them. "Block run" means a deck of the block alone at the named corner, with
ideal bias sources in the deck, and "signoff run" means
``signoff run signoff/himra.toml`` on the schematic.

1 Stack headroom at ss_cold
===========================

The first stack (MN 150 um at L = 0.3 um, MP 80 um at L = 0.13 um) could not
carry 750 uA at ss_cold: the gate voltage that the bias loop needs reached
VDD (block run, ideal GN source). At 580 uA, the estimate then for the PTAT
reference at ss_cold, the headroom was 27 mV against the 60 mV limit. The
PMOS was the cause, because its source-gate voltage at 80 um was 0.63 V. At
200 um the headroom rose to 94 mV in the block run, and MP was set at 240 um
with MN at 120 um, which costs about 40 fF at XS. A shorter MN
(L = 0.2 um) was tried and gave less headroom (61 mV), because the kit's
NMOS has a reverse short-channel threshold, so MN stays at 0.3 um. With the
bias loop regulating (section 8) the signoff run gives 101 mV at ss_cold,
against the 120 mV design target, which is missed and listed.
With MN at 156 um (section 10) the signoff run on the extracted stack and
buffer gives 106 mV at ss_cold, which meets the present target of 100 mV
at the corners, and 80 mV at the crossing ss_cold_bcs, which stays listed.

2 Replica loop held in a second state
=====================================

With the X resistor from X to the set-point node, as first planned, the loop
settled at tt with both amplifier inputs near VDD (X at 1.17 V, SET at
1.13 V), the diode-side input device in triode (21 mV across it), the replica
at 8 uA instead of 60 uA and the stack at 100 uA. The cause is that a resistor
to SET limits the input difference to the feed current times R_X while it
also lifts SET towards VDD, so the amplifier loses its drive exactly when the
replica is starved. The fix moves the resistor to VDD, where it still holds
the replica gain A_X near 3 and adds a current that tracks the reference
(the drop VDD - SET is I_ref R_set), and gives the amplifier 20/0.5 um inputs
and loads for room under an input common mode near VDD. The loop then had
86 degrees of phase margin at tt (signoff run), but its output range was
still short at both ends (section 8).

3 Function bench read the tone low
==================================

With Gear integration and a 20 ps step the function bench read the gain
0.67 dB under its own small-signal gain at tt, and with a 10 ps step 0.43 dB
over it at ff_cold, where 2.2 GHz lies on the slope of the detuned tanks.
Gear's damping and frequency warping at 22 to 45 points a period are the
cause. A fixed 10 ps step over the whole 2.3 us run took 90 s a corner, and
breakpoints from a pulse only every few picoseconds dropped the integration
to first order. The fix is an unconnected 20 GHz RC in the deck that starts
just before the tone, so the step stays near 2.5 ps in the window and large
before it. The difference is now 0.033 dB at most (signoff run, ss_cold)
and the run takes 6 s.

4 Planted start-up fault did not stop the reference
===================================================

The first planted fault put the gate of the start-up sense device on PBIAS,
which keeps the kick off in the zero-current state. The reference still
started at every corner (0.23 us at tt and 1.82 us at ss_cold, startup bench
on a patched copy). The beta multiplier runs in weak inversion with K = 8,
so at currents far below its operating point its loop gain is about 7 and the
zero state is unstable: leakage alone starts it. A fault that only removes the
kick is therefore invisible. The planted fault now wires the kick device from
NBIAS to VSS, which holds the reference in a partly started state (the stack
ends at 385 uA against 701 uA live at tt), and sign-off's fault check sees the
startup row fail.

5 Reference block, first cuts
=============================

The reference was first cut with a strong sense device (0.3 us settling at
ss_cold, block run), which released the kick while PBIAS was still high, so
the sense device was made weaker (0.3/1.5 um). A long sense device (0.3/8 um)
left the kick node at 0.61 V at ff_cold and the current 13% high, so 1.5 um
was kept. The NMOS copy read 13% above the PMOS copy because of drain-induced
barrier lowering at L = 1 um, which the 7/8 PMOS mirror in the core offsets.
Standby leakage through the K branch was 0.41 uA at ff, 85 C, which a foot
switch under the resistor brings to 20 nA.

6 Buffer noise over its budget
==============================

The buffer's share of the noise factor is 0.33 at tt and 0.68 at ss_hot
(noise bench, signoff run), against 0.15 to 0.25 budgeted, and the noise
figure is 4.55 dB at tt, against the 4.2 dB target, and 5.70 dB at ss_hot
on the schematic, against 5.0 dB budgeted after extraction. The follower's channel noise dominates. Its gm is capped by the
650 uA budget, and a wider follower adds gate-drain overlap to the 40 fF input
that Ccn and Ccp are sized against. The block run gave 1.67 nV/rtHz at tt
against 1.6 nV/rtHz. This stays open: more gain ahead of the follower or a
lower-noise sink are the candidates, and the item is listed in
``signoff/pending``. The 7 nH tanks of section 10 took the first
candidate: the signoff run on the extracted stack and buffer gives 4.08 dB
at tt and 5.22 dB at ss_hot, within the present targets (4.5 and 5.4 dB),
so the item left the pending list, although the buffer's share is still
0.59 at ss_hot. In the same block, a 0.5 um sink leaked 114 nA at ff,
85 C and 1.14 V with the block off, because the kit's NMOS threshold falls at
longer L there; the sink moved to L = 0.13 um (59 nA).

7 Input match short of its target
=================================

The worst S11 from 2.0 to 2.5 GHz is -9.72 dB at tt and -9.53 dB at ff_cold
(signoff run), against the design target of -10 dB at tt; the limit of -8 dB
is met. The input impedance at 2.4 GHz is 42 - 31j ohm, so the shunt
capacitance at XS (MN's gate, MP's gate and n-well and the wire estimate)
is the cause, and the input resistance follows the tank from 40 to 61 ohm
across the band. This stays open and is listed. The present target is
-9 dB at every corner and crossing (section 10).

8 Bias amplifier out of range
=============================

The review of the changes (CR-1 in the design review) found that the
amplifier's output could not reach the GN that the stack needs at either
end of the corners. With its inputs near VDD, the tail sat at about
0.72 V, so a GN of 0.725 V at ff, 85 C and 1.32 V put the output-side input
device in deep triode and the stack drew 14% more than an ideal loop gives,
while at ss_cold the diode-side input and the PMOS output were in triode and
it drew 9% less. Matched NMOS followers now shift X and SET down by one Vgs,
which brings the tail to 0.24 V at ss_cold. The PMOS load at 20/0.5 um still
left X 16.5 mV over SET at ss_cold, because GN sits 101 mV under VDD there.
Widening the load to 80/0.5 um (weak inversion, saturated at 99 mV against
93 mV) brought the error to 12.7 mV, and a 1 um input pair, which has less
drain-induced barrier lowering between its unequal drain voltages, to
11.6 mV. A 3 um pair gave 10.6 mV but cost 8 degrees of margin at ff_cold,
and a 2 um load raised the error, so both were set back. The signoff run
gives 2.3 mV at tt and 11.6 mV at ss_cold against the 10 mV row, which is
listed, with 80.8 degrees of margin at ff_cold.

9 Leaf schematics that could not be read
========================================

The five leaf schematics were typed out from SPICE cell sources by a script,
as grids of unconnected devices with a net label on every pin, so the
topology of no cell could be read in xschem (AR-1 in the design review).
Each cell is now drawn and wired in xschem as its own source. Each redrawn
netlist was compared once with the netlist it replaced, by
``netgen -batch lvs`` with the kit's setup file, and all five reports end in
"Final result: Circuits match uniquely."; the sorted device lines were also
identical. The SPICE sources and the script were then removed.

10 Noise and match against the tank inductance
==============================================

The first cut met the noise row with 0.3 dB to spare at ss_hot (5.49 dB on
the schematic without wire estimates), which extraction would have eaten.
Trial runs of the ac, noise, startup and power benches on the schematic,
each at tt, ss_hot, ff_cold and ss_cold, tried the levers of the plan. The
figures below are the worst over those corners.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12

   * - Attempt
     - NF ss_hot
     - worst S11
     - headroom
     - power tt
   * - first cut, 6 nH, 715 uA
     - 5.49 dB
     - -9.92 dB
     - 101 mV
     - 1.77 mW
   * - 8 nH, trims retuned
     - 5.17 dB
     - -9.27 dB
     - 101 mV
     - 1.76 mW
   * - 8 nH, 830 uA in the stack
     - 4.89 dB
     - -9.12 dB
     - 84 mV
     - 1.91 mW
   * - 8 nH, 830 uA, MN 144 um, MP 264 um
     - 4.68 dB
     - -8.70 dB
     - 105 mV
     - 1.92 mW
   * - as above with MP at L = 0.18 um
     - 5.07 dB
     - -8.28 dB
     - 128 mV
     - 1.92 mW
   * - as above with MN at L = 0.4 um
     - 4.92 dB
     - -8.32 dB
     - 117 mV
     - 1.91 mW
   * - 7.5 nH, 830 uA, MN 144 um, MP 264 um
     - 4.87 dB
     - -8.86 dB
     - 105 mV
     - 1.92 mW
   * - 7 nH, 835 uA, MN 156 um (kept)
     - 4.98 dB
     - -8.95 dB
     - 106 mV
     - 1.90 mW

The worst S11 always lies just above a tank's resonance. There the tank is
capacitive, and its impedance reaches the input through the output
resistance of the devices and through MP's drain junction to its well on
XS, which the in-phase drain gain multiplies. A larger inductance raises
both the gain ahead of the follower and this reflection, and longer devices
raise the output resistance but add more capacitance at XS than they save.
7 nH with 835 uA was kept as the balance of noise, match and power. The
target of -9 dB at every corner and crossing is met at the four corners
after the trims were retuned (section 11) but not at the crossings
(``doc/crossings.rst``), and it stays listed.

11 Tanks detuned by the extraction
==================================

The first extracted stack put 27 fF on DN and 55 fF on DP, mostly the
coupling between the drain and source strips of the devices, and the
extracted buffer a little on OUTC. The tanks then peaked at 2.163 GHz at tt
and 2.065 GHz at the slow corners, and the gain at ss_cold fell from
14.1 dB on the schematic to 12.0 dB (signoff sim of the ac bench on the
extracted blocks). The trims went from 20.3 to 19.7 um and then to 20 um,
which balances the worst S11 of the slow corners (above their resonance)
against that of ff_cold (at the top of the band): 19.4 um gave -8.83 dB at
ss_hot and 20 um gives -9.04 dB there and -9.00 dB at ff_cold (trial runs
on the extracted blocks). The stack's layout script also had to move the
drain plates clear of the GN via stack once MN grew to 13 um fingers,
where Metal5 sat 0.15 um from the coupling plate (M5.b).

12 Bias amplifier at ss_cold
============================

With the stack at 835 uA the loop error at ss_cold rose to 11.3 mV. The
amplifier's loads went from 80/0.5 um to 160/1 um, which raises their output
resistance and keeps them in weak inversion, and the error fell to 9.8 mV
with 71.9 degrees of phase margin at ff_cold (signoff run, extracted).

13 Power over its target
========================

With the stack at 835 uA and the buffer at its first trim the power at tt
was 1.91 mW against the target of 1.9 mW (signoff run, extracted). The
buffer's diode resistor went from 79 to 76 um, which lowers the sink by
about 15 uA, and the power is now 1.89 mW at tt with P1dB at -17.8 dBm
(signoff run, extracted).

14 Rows missed at the crossings
===============================

``make crossings`` on the extracted stack and buffer found two of the
project's own rows missed outside the four corners (HIMRA crossings,
section 2). The loop error is 11.8 mV at ss_cold_bcs and 16.7 mV at
ff_hot_high. At ff_hot_high the cause is drain-induced barrier lowering
between the amplifier's input devices, whose drains sit at 0.28 V and
0.59 V above the tail. Input pairs of 2 and 3 um length reduced the error
(14.1 and 12.7 mV at ff_hot_high) but cost 10 and 24 degrees of loop
margin, and the 3 um pair missed the 50 degree limit at ff_cold, so the
1 um pair stays (trial runs of the startup and loop benches). The standby
current is 1.07 uA at ff_hot_low and 1.21 uA at ff_hot_high. An operating
point with EN low at ff_hot_high shows 0.70 uA of it in the stack: with GN
clamped, MN (156 um, L = 0.3 um) leaks under nearly VDD at 85 C, and MP
carries the same current with XS at 55 mV. No fix is taken yet, because
either remedy (MP's gate switched by EN, or a clamp on XS) changes the
input stack. Both rows stood in ``signoff/pending`` until the bias-cell
changes of section 17 met them at every crossing.

15 Layout first cuts
====================

The first runs of the two Magic scripts met these faults, each mended in
the script. ``sg13g2::subconn_draw`` draws a ptap even inside an n-well,
which gave pSD.c and LU.a errors and once shorted DN, DP and GN to the
substrate in LVS, so the stack draws its own n-well tie. Magic read stale
.mag files from its working folder in place of newly generated cells,
which doubled the devices (about 1,300 contact errors), so each script
starts from an empty folder under ``build/layout``. Two MIMs with touching
Metal5 plates left their TopMetal1 plates 1.4 um apart against TM1.b
(1.64 um), so the plates now stand 0.8 um apart and are bridged. In the
buffer, 0.6 um between resistor units failed EXTB.b, so the units stand
1.0 um apart, and the head pads of 0.5 um wide resistors and the strips of
0.5 um single-finger devices fell under the Metal2 minimum area (M2.d),
so Metal2 is painted over them. Via1 along the full length of every
source and drain strip put 81 fF between DP and XS; Via1 only on the outer
quarter of each strip halved it.

16 Model first cuts
===================

The first fit took the stack as two transconductances into two drain
nodes, each with its own admittance, and left out the current that one
drain drives into the other through XS. That current is about 0.4 mS
against a node admittance of about 1.5 mS at resonance, and leaving it out
put the model 1.5 dB under the stack's own gain to OUTC at tt. The model
now carries the whole nodal admittance of RFIN, DN, DP and OUTC, measured
by a drive at RFIN and a test current into each of the other three nodes,
so the drain-to-drain and drain-to-input terms are kept.

The cubic term of the stack was first fitted over every level compressed
by up to 1.5 dB. The stack's compression grows faster than the square of
the level there, so the fitted terms were 1.6 and 2 times the small-signal ones
and the model's P1dB read 1.2 dB under the transistors' (-18.99 against
-17.78 dBm at tt). The fit now takes only the levels compressed by up to
0.5 dB. The follower's knee was fitted over its whole sweep, which put the
largest error near the 1 dB point, so only levels compressed by up to
2 dB are fitted now. Together they bring the model to 0.79 dB under the
transistors at tt (``model_p1db_agreement`` row).

The drain noise was first solved from the noise at DN and DP alone, as two
uncorrelated sources. MN's and MP's channel noise both reach XS and so
are correlated at the drains, and that solution put 0.67 dB too much
device noise on OUTC. The two densities keep their ratio from DN and DP
and are scaled to the measured noise at OUTC (factor 0.857 at tt), because
only OUTC reaches the output.

ngspice names the plot of each .noise analysis by the analyses before it,
so a deck that selected noise2 and noise4 by name printed the wrong
plot. The model's stack deck prints each noise result right after its
analysis, while it is the current plot.

17 Loop error and standby at the crossings
==========================================

Both misses of section 14 were taken up again in the bias cell, which is
not drawn. The attempts below are trial runs of the startup, loop and
power benches (``signoff sim``) at the four corners and the six
crossings.

The table below gives the loop-error attempts.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Attempt
     - error ff_hot_high
     - error ss_cold_bcs
     - margin ff_cold
   * - 1 um input pair (before)
     - 16.7 mV
     - 11.8 mV
     - 71.9 deg
   * - NMOS cascodes 80u/1u on the input pair, gates one Vgs over SL
     - 2.3 mV
     - 3.8 mV
     - 68.9 deg
   * - NMOS cascodes 20u/0.5u (kept)
     - 3.0 mV
     - 4.2 mV
     - 70.4 deg
   * - 140 kohm from GN to XL and from MIR to SL, cancelling the offset
     - 10.1 mV
     - 5.1 mV
     - 72.5 deg

The cascodes hold both input drains one Vgs under CASC, which a follower
of SET sets, so the two drains sit within 19 mV of each other over every
corner where they were 0.33 V apart. The small cascodes were kept because
the large ones load the mirror node and cost 3 degrees. The resistive
cancellation was dropped because it depends on the resistors' corner
against the amplifier's gain, and with 100 kohm it turned the loop's DC
feedback positive at ss_cold.

The standby current was broken down by an operating point with EN low at
ff_hot_high, with a supply for each block. The stack took 0.70 uA, the
bias cell 0.41 uA, the follower 0.06 uA and the power-down cell 0.02 uA.
In the bias cell RX and RSET pulled X and SET to VDD, so the level-shift
followers were fully on into the leakage of their off sinks and of the
clamped amplifier. Four attempts were run. The followers fed from the
amplifier's header (0.98 uA at ff_hot_high) left the loop error at ss_cold
at 9.97 mV. Separate switches above RX and RSET (0.87 uA) and both
changes together (0.84 uA) lowered X against SET by their own drops and
raised the stack current enough to miss the power row at ff_cold
(2.2016 mW). One shared 80u/0.5u header MRT above both resistors (kept)
drops only 3 mV, common to X and SET. With the cascodes, the crossings
read 0.92 uA at ff_hot_high and 0.88 uA at ff_hot_low. The stack's
0.70 uA would need a new stack (MP's gate switched by EN, or a longer MN)
and is left as it is. The power bench prints the standby figure as
measured, because it falls to 0.2 nA at ss_cold. Both changes slow the
start-up at ss_cold from 0.44 to 0.73 us (the release run on commit
1dd8c9b). X and SET were held at VDD in standby before and now start
from the off state with MRT, which is the likely cause. The startup row's
2 us still holds.

18 Design targets at the crossings
==================================

Two of the project's design targets, set above the locked limits, are
still missed at one or two crossings after the changes of section 17
(``make crossings`` on commit 1dd8c9b). The worst S11 is -8.72 dB at
ss_cold_bcs and -8.57 dB at ff_hot_low against the -9 dB target, and the
headroom is 76 mV at ss_cold_bcs against the 100 mV target. The locked
rows (-8 dB and 60 mV) hold at every corner and crossing.

Both misses come from the balance that section 10 records. The worst S11
sits at the 2.5 GHz band edge, where the tanks are capacitive and reach
the input through the devices' output resistance and MP's well junction.
Of the eight attempts of section 10, the ones with a better S11 (the 6 nH
first cut at -9.92 dB, 8 nH at -9.27 dB) read 0.5 dB and 0.2 dB more
noise at ss_hot, and the extraction then took about 0.25 dB more of the
noise margin. The three trim settings of section 11 only move the worst S11
between the slow corners and ff_cold. The headroom at ss_cold_bcs is
lower than at ss_cold because the bcs resistors raise the reference's
current and so the stack's gate-source voltages. The attempts that raised
the headroom (longer MP, longer MN) read 0.6 to 0.7 dB worse S11 than the
design that was kept, and less
stack current would give back the noise margin. Neither target can
therefore be met at the crossings without giving up the noise figure's
margin at ss_hot, and both stay listed as out of reach with their
figures.

19 Noise figure at the low-power point
======================================

The first cut of the low-power point (stack at 562 uA, buffer at 326 uA
with an NMOS follower, a 60 uA PMOS follower and a 240 uA DC sink, trims
of 19.7 um) drew 1.16 mW at tt but read 6.06 dB of noise figure at ss_cold
and 6.80 dB at ss_hot on the schematic (``signoff sim`` of the noise bench
with ``--schematic``). Three causes were found in check decks built from
the run folders of the ac and noise benches with the named cells swapped.

The tanks were centred at tt, and the slow corners' capacitors moved the
gain peak from 2.19 to 2.11 GHz, which cost 1.25 dB of gain at 2.2 GHz at
ss_hot and 1.4 dB at ss_cold. The buffer lost 2.5 to 3 dB at the slow
corners and held 22 to 36% of the output noise. Third, the schematic stack
itself reads about 0.8 dB more noise figure than the extracted one
(5.05 against 4.26 dB at tt with the stack at 868 uA), because the kit's
cards add their pre-layout estimates to a schematic device and the RF card
of one device of 24 fingers carries more gate resistance than 24 extracted
fingers. The choices below were therefore made on the extracted stack.

Three attempts were made before the extracted stack was measured.
Attempt 1, a true push-pull follower (30 fingers each, no sink), gave
6.81 dB at ss_hot and 6.19 dB at ss_cold on the schematic stack at
1.13 mW, because at 1.14 V and -20 C the replica leaves XM5 33 mV and the
pair runs near 90 uA. Attempt 2 retuned the trims to 18.5 um and gave
6.39 dB at ss_hot. Attempt 3 raised the set current of the bias cell to
11.25 uA, which put the stack at 868 uA and the power at 1.54 mW, and gave
5.75 dB at ss_hot on the schematic. On the extracted stack the first cut's
own current holds the noise figure, and the trim was chosen between the
noise figure at ss_hot and the match at the slow corners (check decks,
extracted stack, schematic buffer):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Trims
     - NF at ss_hot
     - NF at tt
     - Worst S11
     - At corner
   * - 18.5 um
     - 5.54 dB
     - 4.85 dB
     - -8.32 dB
     - ss_cold
   * - 19.1 um (kept)
     - 5.66 dB
     - 4.70 dB
     - -8.54 dB
     - ss_cold
   * - 19.7 um
     - 5.99 dB
     - 4.70 dB
     - -8.76 dB
     - ss_cold

The worst S11 then misses the design target of -9 dB at the slow corners.
It peaks near 2.3 GHz, where the input resistance of the stack (73 to
74 ohm at 2.2 GHz at ss_cold and ss_hot, against 64 ohm at tt) rises with
the tank's impedance, and the extracted stack puts 370 to 410 fF on XS.
Besides the trims above, more stack current was tried (check decks,
extracted stack and buffer of the first cut). At 5% more current the
worst S11 was -8.69 dB at ss_cold, and at 10% more -8.84 dB, with the
power at 1.20 and 1.24 mW. Neither reaches -9 dB, and the trims that help
the match cost the noise figure at ss_hot, so the target stays listed
with its figure and the locked -8 dB row holds at every corner.

20 Follower compression at ss_cold
==================================

With the extracted stack and buffer at the point of section 19 and the
buffer of the first cut (a 240 uA DC sink and a 60 uA PMOS follower), the
transistor P1dB at ss_cold was -23.27 dBm and the model's -23.70 dBm,
against the locked -22 dBm of p1db_model (``signoff sim`` of the p1db and
model benches at ss_cold). At ss_cold the reference runs 34% low, the sink
falls to 160 uA and the PMOS to 10 uA, and the output slews into its load
on the falling edge. The model with a linear stack read -23.3 dBm and with
ten times the follower's currents -12.9 dBm, so the follower sets the
compression. A sweep of the follower alone at ss_cold (the model bench's
follower deck, cells swapped) showed 1.08 dB of compression at 200 mV of
OUTC with the sink, and none up to 630 mV with a true push-pull of 30
fingers each, whose PMOS gate follows OUTC through XC4 and pulls harder as
OUTC falls. The buffer is now that push-pull with XC4 at 0.6 pF, which
also saves about 30 uA at tt.

21 Tanks detuned by the drain estimates
=======================================

Each inductor was given 65 fF of its own and each drain a route estimate
of 30 fF (RFIN one of 15 fF). With the old trims of 19.1 um the gain at
ss_cold fell to 6.97 dB and the noise figure at ss_hot rose to 6.77 dB, so
the locked 9 dB and 6 dB rows failed (``signoff sim`` of the ac and noise
benches). The 95 fF added on each drain moved the tanks of the slow
corners well below 2.2 GHz. The trims were made smaller and split, CTN
16.7 um and CTP 18.2 um, because the DN trim sets the noise figure at
ss_hot (1.2 um more costs 0.45 dB of noise figure for 0.26 dB of S11) and
the DP trim the match (1.2 um more gains 0.15 dB of S11 for 0.05 dB of
noise figure). Equal trims from 17.0 to 18.2 um moved S11 at ss_cold from
-8.29 to -8.68 dB while the noise figure at ss_hot went from 5.46 to
6.03 dB, and the split gains about 0.08 dB of S11 at the same noise
figure.

22 Input match with the bypass load
===================================

With the drain and input estimates and the bypass cell's estimated load
on top (50 fF at RFIN, 20 fF at OUTC) the worst S11 is -8.46, -8.09,
-8.12 and -8.70 dB at tt, ss_cold, ss_hot and ff_cold, against the design
target of -8.5 dB (``signoff sim signoff/records/bypass_load.toml`` of the
ac bench at each corner). Three attempts were recorded. Attempt 1 is the
split trims of section 21, chosen from a grid at ss_cold against ss_hot
with the noise figure held at 5.6 dB and the gain at 11 dB, which gives
the best S11 there. Attempt 2 raised the stack current by lengthening
RSET from 101 to 106, 111 and 116 um in the bias netlist. At 111 um the
stack runs 402 uA at ss_cold and 609 uA at tt, for 1.183 mW and 114 mV of
headroom, and S11 reads -8.30 and -8.28 dB at ss_cold and ss_hot. At
116 um it reads -8.39 and -8.33 dB with the power near 1.21 mW, over the
power target. Attempt 3 doubled Cin to 20 pF in two halves, which put
60 fF more of bottom plate on XS and gained only 0.08 dB. The match at
the slow corners is set by the input resistance of the stack, which
rises as the reference's current falls at cold, so the target stays
listed with its best figure and the locked -8 dB row holds at every
corner.

23 Model follower fitted at three times its current
===================================================

The model's follower carried a linear device current with a smooth
cutoff, and its fitted rest current read 848 uA at tt against the 297 uA
that the block draws (model bench at tt). A real device's current rises
faster than linearly with its overdrive, so a linear knee cuts off early
and the fit made up for it with current. The knee is now the alpha-power
law, I = I_rest (1 + g v / (alpha I_rest))^alpha with a smooth cutoff,
the rest current is the block's supply current, and only alpha is
fitted. At tt alpha reads 1.96, close to the square law, the worst level
of the follower sweep lies 0.08 dB from the transistors, and the model's
P1dB is -13.25 dBm against -13.47 dBm on transistors (model and p1db
benches at tt, commit 4e900cc).

24 Follower feed starved at low supply
======================================

The replica feed sourced 10 uA from VDD into BIAS, one V_GS of XM1 and one
V_SG of XM7 above VSS, 1.107 V at ss_cold against 1.14 V, so XM5 had 33 mV
across it. The pair ran 90 uA at ss_cold and 205 uA at ss_hot against
297 uA at tt, and the buffer's current over the reference's read 6.8 and
10.6 against 15.7 at tt (power bench). Lower density alone could not
mend it: with 30 fingers, 166 uA at ss_cold needs OUTC at 1.173 V, over
the supply, and an XM1 body tied to its source would save only about
50 mV. A sink below the replica was not built either, because XM8's
drain must stay under about |V_Tp| while a PMOS pull-up of BIAS would
leave that node moving with supply and corner, and at ff_cold it would
turn XM8 off.

The feed is now a loop. XM6 drains into SENSE, which XM9 feeds from
PBIAS, and a wide, short PMOS follower XM10 takes SENSE back to BIAS, so
the pair's current is set by a mirror of the reference with 0.3 to 0.4 V
across its source at ss_cold. XM1 and XM7 have 45 fingers each, so their
V_GS and V_SG fit under the supply at ss_cold. The first sizing of XM10
(2/1 um at 2.5 uA) had a V_SG of 0.62 V, more than XM6's V_GS, which put
XM6 in triode with 13 mV across it and held BIAS at 1.125 V at tt. A wide,
short XM10 leaves XM6 about 0.15 V. The loop is broken where FEED meets
BIAS in its own bench (phase margin 64 to 97 degrees), and the ratio
reads 13.87, 12.55, 12.82 and 14.88 at tt, ss_cold, ss_hot and ff_cold
(``signoff sim`` of the power and buffer_loop benches, commit 5776c53 of
the buffer's branch).

The supply current less the stack's first settled 2.3 us after EN rose at
ss_cold, over the 2 us that the stack's own start-up is held to, because
OUTC follows BIAS through XR4 (78 kohm) into about 1.5 pF with a time
constant near 0.3 us there (startup bench at ss_cold). Also the figure
read the whole window as unsettled, since the power-down cell cuts the
supply current at once as EN falls. The figure now ends 20 ns before each
falling edge, and XR4 is halved to 39 kohm, which brings the settling to
1.73 us at ss_cold (1.54 us at 20 kohm was not needed). Its noise current
into OUTC stays about 1% of the stack's drain noise there.

Drawing 45 fingers brought four layout faults: the XM7 VSS via stack at
strip nf-1 landed on an RFOUT strip and shorted RFOUT to VSS, the VSS
metal at the right edge ran through XM7's well tie, the PGATE drop left
the XC4 plate, and the wider XM7 well needed a tie at each end for LU.a.
Each was mended in the layout script before DRC and LVS passed.

25 Follower feed out of supply at the ss_cold_bcs crossing
==========================================================

At ss_cold_bcs (ss, 1.14 V, -20 C, low-ohmic passives) the replica pair
needs BIAS at 1.156 V to carry its share of the reference, over the
supply, so the feed loop pins BIAS at 1.1396 V with XM10 off, reads a
loop gain of 0.111 at 1 kHz and no longer regulates (buffer_loop bench of
HIMRA crossings, commit 5ff0a27; BIAS from an operating point of the same
deck, and 1.156 V from the same deck at 1.2 V, where the loop regulates).
The buffer's current over the reference's reads 11.04 there, under the
11.1 to 16.6 of buffer_ratio; the locked rows hold. At the sign-off
corners the loop regulates (its DC loop gain is 8.8 dB at ss_cold).

Three changes were tried, each in copies of the run folders of
``signoff sim`` on commit 5ff0a27 with the buffer's schematic netlist in
place of the extracted one, against the unchanged schematic buffer in the
same copies (ss_cold gain 13.19 dB, ss_hot noise figure 5.61 dB):

1. Lower density in XM1 and XM6 (widths 1.5 and 2 times, same fingers):
   the loop regulates at ss_cold_bcs (DC loop gain 8.7 and 12.8 dB), but
   XM1's drain capacitance on OUTC costs 0.71 and 1.51 dB of gain at
   ss_cold. All four pair devices at 2 times cost 2.16 dB.
2. Lower density in XM7 and XM8 (1.5, 1.67 and 2 times): BIAS falls to
   1.128, 1.124 and 1.116 V and the loop regulates (DC loop gain 8.9 dB at
   1.5 and 12.8 dB at 2 times), for 0.33, 0.45 and 0.72 dB of gain at
   ss_cold and, at 1.67 and 2 times, 0.09 and 0.14 dB more noise figure at
   ss_hot.
3. Less buffer current (XM9 at 0.9 and 0.8 of its width): at 0.9 the loop
   still reads 0.853 at 1 kHz; at 0.8 it regulates (DC loop gain 7.0 dB,
   109 degrees) for 0.24 dB of gain at ss_cold and 0.07 dB more noise
   figure at ss_hot.

Every change that brings the loop back at this crossing costs 0.07 dB or
more of noise figure at ss_hot, where the figure with the bypass cell's
estimated load is 5.58 dB against the 5.6 dB design target (make
bypass-load). The push-pull pair spans V_GS + V_SG, which exceeds a
1.14 V supply at ss and -20 C at this current, as section 24 found. The
sizes stay, and the crossing stands in ``signoff/pending`` with its
figures.

26 Model P1dB off the transistors at three crossings
====================================================

At the crossings the model's P1dB lies 3.78 dB above the transistor
sweep at ss_cold_bcs and 3.11 and 1.99 dB below it at ff_cold_wcs and
ss_hot_high, against the 1 dB that model_p1db_agreement holds at tt (p1db
bench of HIMRA crossings, commit 618f91c). Two causes were read from that
run's stack sweeps and from copies of its level decks at -18 to -12 dBm
and its model deck at ff_cold_wcs, with RFIN and OUTC written:

- At ss_cold_bcs MP's current at the tone rises 2.2% up to 79 mV at RFIN
  and then clips, so the cubic term fitted over the levels compressed by
  at most 0.5 dB comes out expansive (a3p +0.020) and the model does not
  compress where the transistors do.
- At ff_cold_wcs the common-gate input follows the compressing drain
  current, so the transistors' input conductance falls with level and
  the tone at RFIN rises 0.36 dB from -18 to -12 dBm. The model's input
  current is linear in RFIN, and its tone there falls 0.22 dB. That makes
  0.76 dB of the 0.87 dB gap in gain at -12 dBm; the stack's and the
  follower's gains agree within 0.1 dB.

ss_hot_high was not run this way. Neither cause is mended: a fix changes
the model at every corner, and the rows on the model hold at the sign-off
corners. The gaps stand in ``signoff/pending`` as crossing_model_p1db.

27 Bypass switches on the RF card stop the transient
====================================================

With rfmode=1 on MS1, MSH, MS2 and MST, every transient that turned the
switches on (an enable with BYP high) stopped with a time step too small
at the EN edge, trouble at RFIN (function_bypass bench at tt, commit
aa7e992). A trtol of 3 let the function bench through but not the startup
bench in bypass, and neither chgtol nor rshunt, tried in copies of the run
folder, cleared it at every edge. Removing the RF card from all four
switches cleared it, while removing it from any one or two did not. The
switches now use the kit's quasi-static card, because they work far below
their f_T and carry no gain. Their junctions and overlaps are in both
cards.

With the stack off, XS floats between MN's and MP's leakage, and later
runs still stopped now and then at a mode change (the mode bench at tt as
BYP fell, trouble at Cin's inner node, commit 132b028 with the schematic
blocks). Which edge failed moved with each small change of chgtol, rshunt
or gmin, so none of these is a fix. The benches that switch modes (mode,
startup_bypass and function_bypass) run with trtol=2, which passed every
case tried (trtol=1 did too, but took over 15 minutes for the mode bench
at ss_cold against 47 s), and their runs at every corner and crossing are
the check.

28 DC block's bottom plate pulled under VSS at power-down
=========================================================

With MS2 off, BLK (CB's bottom plate) had no DC path, so when EN fell and
OUTC dropped, CB pulled BLK down with it. After 100 ns off it sat at
-0.21 V, and as EN rose again MS2 turned on into it and the startup bench
in bypass stopped with a time step too small at RFIN (copy of the run
folder of commit aa7e992, nodes written up to the stop). At a longer
power-down BLK would reach the junction's forward voltage and inject into
the substrate.

The first fix held BLK at 0 V through RHOLD (rhigh, about 100 kohm), which
cleared the stop but made CB's 1 pF a load that the buffer's feed must
charge at every enable. The supply current less the stack's then settled
in 2.59 us at ss_cold, over the 2 us of buffer_startup (sign-off run on
commit 52144ea, stopped before its faults). A 1 Mohm hold read 2.58 us in
a copy of that run folder, because the charge is the same, and a floating
BLK read 1.75 us. MHOLD (1 um NMOS on ENB) now grounds BLK only while EN
is low. With EN high BLK floats up with OUTC, so the start-up needs no
charge on CB and reads 1.75 us at ss_cold in the same copy. The cost is on
entry after an amplifier-mode start: BLK, floated up to OUTC's level, is
taken to 0 V by MS2, and RFOUT dips by about 0.44 V and returns within
10 mV in about 0.34 us at tt (mode bench). The stack current, which the
entry row holds, is not affected.

29 Bypass gain rises at large tones
===================================

The first power sweep in bypass never reached 1 dB of compression. From
-14 to -2 dBm the gain stays within 0.02 dB of -3.63 dB at tt, but it
reads -3.33 dB at +1 dBm, -1.67 dB at +4 dBm and -0.99 dB at +7 dBm
(bypass_p1db bench of a sign-off run on commit 52144ea, stopped before its
last two levels). With the stack off, GN sits at 0 V and MP's gate at VSS,
so a tone of a few hundred mV at XS turns MN on at its negative peaks and
MP at its positive peaks, and the stack adds its own class-C drive to
the drains and OUTC. The levels above +1 dBm also took about ten times
longer than the small ones, as the devices switch on each peak.

The stack's gates cannot be moved in bypass, because MP's gate is tied to
VSS and GN cannot go under it. The sweep therefore reads the level where
the gain first departs 1 dB from its small-signal value in either
direction, which lies at or under the compression point, and it stops
there. Each level is read after 40 of 60 periods, since the bypass path
has no loop to settle.
