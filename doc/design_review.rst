.. ----------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ----------------------------------------------------------------------

=====================
HIMRA design review
=====================

The plan was reviewed before design work by reviewers who had no part in it
and had only the requirements and the plan. They worked concrete cases by
hand and by the kit's model cards; no circuit was simulated for that review.
The table below keeps each finding with its failing case, its severity, the
fix taken into the plan, and the test or run that covers it. "Open" marks a
run that is not built yet; every such item stands in ``signoff/pending``.

1 Findings on the plan
======================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - 600 uA at 20 S/A needs about 600 um of MN and MP and puts 0.54 to
       0.58 pF on XS; worst S11 from 2.0 to 2.5 GHz is -7.6 dB at tt.
     - high
     - Stack sized from its gate capacitance: MP at minimum L, MN at
       L = 0.3 um, about 700 uA, Cin of 10 pF.
     - ac bench at every corner, ff_cold included, prints ``s11_max_db``,
       ``s11_worst_ghz``, ``cgg_mn_ff`` and ``cgg_mp_ff``.
   * - DR-2
     - The replica drain X has a gain of 17 to 29 from GN, so the loop
       crosses over at 35 to 110 MHz with 20 to 42 degrees of margin.
     - high
     - An rppd resistor at X holds A_X near 3 (it goes to VDD, see CR-3
       below); Cdec is not raised alone.
     - loop bench at every corner prints ``pm_deg`` and ``crossover_mhz``.
   * - DR-3
     - 500 uA in the buffer, 200 to 220 fF at RFOUT and a PTAT sink 16%
       low at -20 C give P1dB of -21.8 to -23.8 dBm.
     - high
     - Sink sized at -20 C into 220 fF, 650 uA at tt, power booked.
     - p1db bench at tt. Open: the model bench at ss_cold and the tt,
       -20 C, 1.14 V crossing.
   * - DR-4
     - A minimum-length MN needs Vgsn + Vsgp of about 1.10 V at ss and
       -20 C, against VDD - 60 mV = 1.08 V.
     - high
     - MN at L = 0.3 um and below 2 uA/um.
     - startup bench prints ``headroom_mv`` at every corner. Open: the
       ff, 85 C, 1.14 V crossing.
   * - DR-5
     - An instance temp= on a resistor is offset by TNOM, so the source is
       noisy at 317 K and the noise figure reads 0.3 dB low.
     - medium
     - Source resistor noiseless, 4 k T0 Rs added through the same run's
       gain.
     - ``tests/test_noise.py``: a matched 6 dB pad through ngspice at 85 C
       and -20 C gives NF = 1 + (L - 1) T / 290 within 0.05 dB.
   * - DR-6
     - With EN high from t = 0 a dead reference reads 0 mW and passes, a
       50% guard passes a reference at 55%, and re-enables are not scored.
     - high
     - power and startup start from EN low and compare the final stack
       current with the same run's live operating point (15%); settle_us
       is the worst of three enables.
     - ``tests/test_power.py`` and ``tests/test_startup.py`` (flat zero
       and 55% traces); the planted fault ``startup_kick_node`` fails the
       startup row in sign-off, and on a patched copy the power bench
       exits with an error (one run at tt).
   * - DR-7
     - A start-up that acts only on EN edges passes every bench, and with
       EN tied high while VDD ramps there is no edge.
     - medium
     - ac bench repeats its operating point from the zero state; startup
       bench ramps a second copy's VDD to 1.14 V in 10 us with EN high.
     - ac errors out unless both operating points agree (2%); row
       ``startup_ramp``. On the planted fault the ac bench errors out (one
       run at tt), while the ramped copy still starts, so the
       ramp case does not catch that fault.
   * - DR-8
     - With 3 pF of Cdec, MN's Cgd couples 0.22 of v(XS) into GN and the
       gain drops 0.5 dB.
     - medium
     - Cdec of 10 pF.
     - ac bench prints ``gn_over_xs`` at 2.2 GHz (0.050 at tt).
   * - DR-9
     - Buffer noise and MIM detuning were left out of the chain, so ss_hot
       reads 4.9 to 6.3 dB on the schematic.
     - medium
     - Buffer share in the budget, degenerated sink, detuning booked, tt
       gain target 13 dB.
     - noise bench prints ``buffer_share`` at every corner (0.33 at tt,
       0.68 at ss_hot, over budget and listed).
   * - DR-10
     - The tanks ring up with 1.45 ns, so 20 periods from the tone's start
       read 1.5 dB low.
     - medium
     - Window from 10 ns after the tone; its halves must agree.
     - rows ``function_settled`` (0.05 dB) and ``function_vs_ac`` (0.2 dB,
       against the same run's .ac).
   * - DR-11
     - The replica drain sits 0.2 V below the stack's, so the stack carries
       4 to 14% more than N times the replica.
     - low
     - Offset booked in the stack current.
     - startup bench prints ``replica_ratio`` at every corner (1.076 at tt).

2 Findings of the second review
===============================

A second reading of the plan, with nothing simulated, gave the case below.
It was then run: with the OTA load tied to VDD instead of the header, the
power bench reads 610 uA from VDD with EN low at tt, so the case held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR-1
     - With EN low the OTA tail and set-point sink are off and both inputs
       rise to VDD while the clamp holds GN at 0 V, so current flows from
       VDD through the PMOS diode and both input devices into the clamp.
     - high
     - A PMOS header, gated by ENB, feeds the OTA load; himra_pd outputs
       ENB and himra_bias takes it.
     - row ``standby`` on the power bench at every corner, at most 1 uA
       (0.030 uA at tt).

3 Findings on the changes made while building
=============================================

Building the plan on transistors changed it in three places: a header
switch feeds the amplifier's load (SR-1), the reference start-up is gated
by ENB from himra_pd, and the X resistor goes to VDD instead of the set
point (failure 2 in the record of design failures), with a separate port
for the replica gate so that the loop bench can break the loop at the
amplifier output. The review read the requirements, the plan and the
changed cells, worked cases from the device equations and ran operating
points, start-up and loop benches at the corners and at six
crossings. The gated start-up and the header held in every case tried,
including 108 operating points from different guesses, supply ramps and
dips with EN held high, and EN pulses of 3 to 30 ns. The faults found are
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR-1
     - The amplifier's inputs sat near VDD, so its output range did not
       cover the GN that the stack needs. At ff, 85 C, 1.32 V with wcs
       passives the tail left no room under GN (0.725 V): X sat 66 mV
       under SET and the stack drew 14% more than an ideal loop gives. At
       ss_cold the diode-side input and the PMOS output were in triode, X
       sat 25 mV over SET and the stack drew 9% less.
     - medium
     - Matched NMOS followers shift X and SET down by one Vgs before the
       pair, and the PMOS load runs in weak inversion (80/0.5 um) so that
       it saturates within 0.1 V of VDD. The error is now 2.3 mV at tt and
       11.6 mV at ss_cold, where GN is 101 mV under VDD; the top end stays
       open.
     - row ``loop_error`` on the startup bench at every corner, at most
       10 mV (missed at ss_cold and listed); ``headroom_mv`` is now taken
       with the loop regulating.
   * - CR-2
     - The noise figure at ss_hot is 5.77 dB on the schematic, against the
       plan's 5.0 dB after extraction; the buffer adds 0.70 to the noise
       factor and the follower alone 0.53.
     - medium
     - None yet: the buffer's share is over its budget, and more gain
       ahead of the follower or less MIM detuning are the candidates.
     - noise bench ``nf_db`` and ``buffer_share`` at every corner (5.70 dB
       and 0.68 at ss_hot after CR-1); listed.

The reviewer also measured 0.90 uA of standby current at ff, 85 C and
1.32 V, a crossing outside the four corners, which meets the 1 uA row with
10% to spare. The crossings are not yet part of the project's runs and are
listed.

4 Findings on the first cut and on the drawn release
====================================================

The first cut was read as a design review reads it (netlists, benches, the
sign-off figures at every corner, the start-up and compression waveforms)
and measured with independent decks. A reviewer who had no part in the plan
then read the requirements, the revised plan, the locked limits and the
first cut for the drawn release. The findings and what covers them are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AR-1
     - The leaf schematics were grids of unconnected devices typed out from
       SPICE sources, with a label on every pin, so no cell's topology
       could be read in xschem.
     - medium
     - Each leaf cell is drawn and wired in xschem as its own source, with
       the reason for each size beside the device. The SPICE sources and
       their generator are removed.
     - netgen showed each redrawn netlist equal to the one it replaced
       (five cells, "Circuits match uniquely", run once, failure 9 in the
       record of design failures). The start-up fault now patches the
       reference's schematic and still fails the startup row.
   * - AR-2
     - The ac script interpolated the complex response between points of
       the log sweep, and a chord of a turning phasor is shorter than the
       arc, so the gain read about 0.1 dB low.
     - low
     - Every 2.2 GHz figure comes from a one-point sweep at exactly
       2.2 GHz.
     - ``tests/test_ac.py``: a delayed RC two-port whose phase turns
       1.6 rad between grid points, where a chord reads about 3 dB low,
       must give its exact gain within 0.01 dB.
   * - AR-3
     - The crossings were never run, and two of them (ss, -20 C, 1.14 V
       with bcs passives, and ff, 85 C, 1.32 V) miss the loop-error row.
     - medium
     - ``make crossings`` runs the ac, noise, p1db, power, startup and
       loop benches at the six crossings.
     - ``make crossings`` on the extracted blocks, with its table in
       section 2 of HIMRA crossings. The cascoded amplifier of the bias
       cell brings the loop error to 4.2 mV at worst (ss_cold_bcs), and
       the standby header to 0.92 uA at worst (ff_hot_high). The design
       targets still missed are listed in ``signoff/pending``.
   * - LR-1
     - Magic's extraction for this kit computes no well capacitance, so
       about 40 fF of MP's n-well at XS would leave with the wire
       estimates and the extracted S11 would read about 0.4 dB better than
       the part.
     - high
     - The stack is judged on the project's own extracted netlist: Magic's
       netlist with the n-well junction from the drawn well's area and
       perimeter at the XS bias (``layout/well_cap.py``, 32.7 fF for the
       drawn 159 um2 well).
     - ``tests/test_well_cap.py`` (a known well at zero and at 0.55 V of
       bias, one well only, garbled inputs). The ac bench's ``xs_cap_ff``
       at tt is 399 fF on the extracted stack against 276 fF on the
       schematic (``signoff sim`` of the ac bench at tt, with and without
       ``--schematic``).
   * - LR-2
     - The ac bench probed cgg of MN and MP by instance name, which an
       extracted netlist renumbers, so every ac row would error out on the
       drawn stack.
     - medium
     - No bench probes a device inside a drawn block. The capacitance at
       XS comes from the input admittance, and XS is labelled in the
       drawn stack's top cell.
     - ``signoff run signoff/himra_stack.toml`` runs the ac bench on the
       extracted stack at every corner.
   * - LR-3
     - A sample whose stack runs at half its current reads about 1.32 mW
       and 11.1 dB, so both locked mismatch rows pass it.
     - medium
     - Two rows of the project's own on the stack current over the 20
       mismatch samples.
     - rows ``stack_spread`` (sigma over mean at most 8%) and
       ``stack_mismatch`` (every sample within 20% of the 836 uA of tt).
   * - LR-4
     - The follower compresses by slew, because its sink must carry the
       load's charge on the falling edge. A follower polynomial from a DC
       sweep would see the sink only as a bias shift, so a slip in the
       sink could pass the model's P1dB row.
     - medium
     - The model's follower carries its sink current and knee, fitted
       from a 2.2 GHz sweep of the follower block into its 150 fF load at
       each corner. A project row holds the model's P1dB within 1 dB of a
       transistor sweep at tt, and a planted slip in the sink is run at
       every corner.
     - Row ``model_p1db_agreement`` (0.79 dB at tt). The fault
       ``buffer_sink_resistor`` gives XR2 the 19 um of one unit in both
       schematic and layout, which leaves the sink at 55% of its current
       (324 uA at tt). It fails ``p1db_model`` at tt (-22.70 dBm, where
       the transistors read -21.96 dBm) and at ss_cold (-23.30 dBm), and
       meets it at ss_hot (-20.09 dBm) and ff_cold (-21.26 dBm), in runs
       of the model bench on a patched copy at each corner. The
       push-pull buffer of section 5 has no sink, so the follower now
       carries a rest current and the slip moved to the pull device
       (NR-1).
   * - LR-5
     - Magic writes no EXTBlock over rppd and rhigh and no nSD over rhigh,
       so LVS finds none of the buffer's resistors.
     - low
     - ``layout/resistor_layers.py`` adds both layers to the buffer's GDS
       and fails unless it finds the resistor bodies drawn (33 in the
       class-A buffer, the two rhigh of the push-pull buffer now).
     - ``make layout``, and lvs of ``signoff/himra_buffer.toml``.

5 Findings of the review of the drawn release
=============================================

The drawn release was reviewed against the specification and the plan for
the low-power point. The findings, and the test or run that covers each,
are listed below. RR-4, NR-2, NR-4 and NR-5 concern the bypass mode and
were fixed with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR-1
     - The bias amplifier held NMOS cascodes on its input pair, where the
       specification asks for a five-transistor OTA.
     - high
     - The amplifier is the pair MI1 and MI2, the mirror MLD and MLO and
       the tail MT. The input level shifts and the ENB header stay
       outside it, with their reasons beside them, and the loop-error row
       is met by sizing (pair 8/8 um, mirror 320/4 um, tail 25 uA).
     - ``tests/test_bias_amplifier.py`` counts five transistors on the
       amplifier's own nets in ``build/netlist/himra_bias.spice``. The
       loop and startup benches at every corner: loop_pm worst 63.1 deg at ff_cold, loop_error worst 7.84 mV at ss_cold (``signoff run --release signoff/himra.toml`` on commit 008f85c).
   * - RR-2
     - No wire estimates on the schematic blocks or between blocks.
     - low
     - The kit's cparasitic estimates sit on the nets of himra_ref,
       himra_bias and himra_pd and on OUTC, GN, RFOUT, PBIAS, NBIAS and
       ENB in himra_core, each with the wire it assumes beside it.
     - ``tests/test_benches.py`` holds that every net between blocks in
       himra_core carries one. ``make ablation`` reruns the ac bench at tt
       without them. On the extracted stack and buffer at tt the estimates
       cost 0.055 dB of gain (15.706 against 15.761 dB) and move the
       worst S11 from -8.924 to -8.950 dB (``make ablation`` on commit
       540a491).
   * - RR-3
     - MN, MP and the follower were simulated without the kit's RF mode.
     - low
     - rfmode=1 on MN, MP, XM1 and XM7 in their schematics, which the
       extraction carries onto every finger, the stack's netlist with its
       n-well included.
     - ``tests/run_folder_checks.py`` reads the netlists of the sign-off
       run folder and requires rfmode=1 on every stack finger and every
       transistor on RFOUT. ``make ablation`` reruns the noise bench
       without it. The RF card is a fit of its own, not the low-frequency
       card with added noise, so without it the noise figure reads
       higher: 4.660 against 4.470 dB at tt and 5.824 against 5.564 dB at
       ss_hot, where the gain falls from 13.83 to 12.83 dB as the tanks
       detune (``make ablation`` on commit 540a491).
   * - RR-4
     - The model's gain row tests little, because it is fitted and
       compared at exactly 2.2 GHz.
     - low
     - The model's linear part is a nodal admittance g + j w c between
       every pair of RFIN, XS, DN, DP and OUTC, each a lumped equivalent
       fitted over 2.0 to 2.5 GHz from the block runs, with Cin and the
       bypass path as series RC branches. Rows hold its gain within
       0.5 dB and its S11 within 1 dB of the whole LNA on transistors at
       both band edges, at every corner.
     - ``tests/test_model.py`` (band fits on known admittances). Rows
       ``model_gain_2g0``, ``model_gain_2g5``, ``model_s11_2g0`` and
       ``model_s11_2g5`` at every corner: gain errors at most 0.028 dB (ss_cold, 2.5 GHz), S11 errors at most 0.131 dB (ff_cold, 2.5 GHz) (``signoff run signoff/himra.toml`` in ``.ci/run`` on a clean clone of commit f7a53b3). In a scratch run across the band on the tree of commit aa7e992, the model fitted at 2.2 GHz alone was off by up to 0.42 dB of gain (2.35 GHz) and 1.64 dB of S11 (2.1 GHz) at tt.
   * - RR-5
     - The p1db bench's 11.4 ps step damped its tone, so its small-signal
       gain read 0.34 dB under the ac gain.
     - low
     - The step is at most 2.3 ps, and the bench compares its
       small-signal level with an ac point at 2.2 GHz in the same run.
     - Row ``p1db_small_signal`` (at most 0.05 dB at tt): 0.011 dB (``signoff run --release signoff/himra.toml`` on commit 008f85c).
   * - NR-1
     - A class-A buffer on the 330 uA budget fails both P1dB rows, and a
       capacitively coupled NMOS sink has the wrong phase.
     - high
     - A push-pull follower: XM1 from VDD and XM7 to VSS share RFOUT, in
       30 fingers each, biased by a replica of one finger of each. XM7's
       gate follows OUTC through XC4 (0.6 pF) and is held at VSS by XR5.
       The model's follower is a push and a pull with one fitted rest
       current, and the planted slip draws XM7 in 6 fingers.
     - The p1db bench at tt and the model bench at every corner:
       transistor P1dB -13.47 dBm at tt, model P1dB from -13.08 dBm (tt) to -8.84 dBm (ss_cold), 0.39 dB from the transistors at tt (``signoff run --release signoff/himra.toml`` on commit 008f85c). The fault ``buffer_pull_fingers`` at every corner
       was a miss there, because with XM7 in 6 fingers the model's P1dB still met the -22 dBm row. The slip is now aimed at the model's IIP3 (section 6, LP-4).
   * - NR-2
     - The bypass's T-switch would load OUTC in the amplifier mode.
     - high
     - A second series switch MS2, at 0 V DC like MS1, sits between the
       middle node MID and BLK, and the DC block CB (1 pF) runs from BLK to
       OUTC. In the amplifier mode MSH grounds MID, so OUTC sees MS2's off
       capacitance and BLK's wiring in series with CB, and RFIN the drain
       junctions of MS1 and MST. MS2 is 10 um wide, half of MS1, because
       each fF at OUTC costs about 0.03 dB of gain at ss_cold. Every row is
       judged with the bypass cell drawn, extracted and off.
     - The ac and noise benches at every corner with the extracted bypass
       cell: worst S11 -8.61, -8.23, -8.30 and -8.79 dB at tt, ss_cold, ss_hot and ff_cold, gain 15.17, 11.82, 12.27 and 14.60 dB, noise figure 4.38, 4.87, 5.61 and 3.55 dB (``signoff run signoff/himra.toml`` in ``.ci/run`` on a clean clone of commit f7a53b3). Every locked row holds; the cell costs about 0.8 dB of gain at the slow corners, more than the estimate, because BLK's plate and wiring add about 13 fF to MS2's off capacitance. Before the cell existed, ``make bypass-load`` with 50 fF
       at RFIN and 20 fF at OUTC read -8.47, -8.08, -8.14 and -8.69 dB of
       S11 and 4.36, 4.84, 5.58 and 3.54 dB of noise figure (commit
       4a16a1a). The locked s11 row on the extracted bypass cell alone
       (``signoff run --release signoff/himra_bypass.toml``): worst -10.21 dB at ss_cold (commit efc2d7a, SIGNOFF PASS).
   * - NR-3
     - The stack_mismatch window, fixed around 836 uA, blocked the
       low-power point.
     - high
     - The window is 20% either side of the new tt current (450 to
       674 uA around 562 uA), with the reason beside the row.
     - Row ``stack_mismatch`` over the 20 samples at tt: 495 to 617 uA, sigma over mean 7.1% (``signoff run --release signoff/himra.toml`` on commit 008f85c).
   * - NR-4
     - The startup bench read the replica current from a device inside
       himra_bias and held the replica ratio as a constant, and in bypass
       the stack current and the live operating point are both zero, so
       a dead reference would pass the bypass rows.
     - medium
     - The bench takes the replica current from the labelled return
       RRET, and ``meas/startup.py`` reads the ratio from the netlist. In
       bypass every guard takes the supply current (the reference's and
       the buffer's) against the live operating point, and requires the
       stack to stay off. The startup_bypass bench runs the startup
       bench's three enables and its VDD ramp with BYP already high, as a
       bench of its own so that each planted start-up fault reruns one of
       the two. The start-up slip has a second fault entry aimed at the
       bypass row.
     - ``tests/test_startup.py`` and ``tests/test_bypass.py`` (dead
       enables, a stack left on, a dead buffer). Rows ``bypass_startup``
       and ``bypass_startup_ramp`` at every corner, and the faults
       ``startup_kick_node`` and ``startup_kick_node_bypass``: bypass_startup reads 3 of 3 enables and bypass_startup_ramp 1 at every corner; the start-up slip is caught by startup (5.98 us at every corner) and, with BYP high, by bypass_startup (0 of 3 enables at every corner) (``signoff run signoff/himra.toml`` in ``.ci/run`` on a clean clone of commit f7a53b3).
   * - NR-5
     - The planted bypass slip improves the row it aims at.
     - medium
     - The slip ``bypass_termination_phase`` drives MST from BONB in the
       schematic and the layout, so in the amplifier mode about 65 ohm
       sits across the input. It is aimed at the nf row.
     - The fault run at every corner: caught by nf at every corner, 7.16 to 8.87 dB (worst at ss_hot) (``signoff run signoff/himra.toml`` in ``.ci/run`` on a clean clone of commit f7a53b3). In a patched copy of the tree before the cell was drawn (bypass cell from its schematic), the slip read S11 -9.83 dB and gain 11.80 dB at tt, against -8.72 dB and 15.28 dB without it, so it would not have failed s11 or gain.
   * - NR-6
     - The bypass release's datasheet claimed 135 fF drains hold every
       row (nf fails at ss_hot) and gave no bypass input limit (MN's
       gate-drain voltage exceeds 1.65 V at strong tones).
     - medium
     - Datasheet sections 2, 3 and 9 corrected.
     - None.

6 Findings of the review of the low-power point
===============================================

The low-power point at 1.13 mW was reviewed with its schematics, the
netlists that sign-off simulated, the benches, the model's fits and the
sign-off tables of a fresh clone's CI, by reading them and with one probe
at ss_cold. The findings and the run that covers each are listed below.
Figures named "release run" come from ``signoff run --release
signoff/himra.toml`` on commit 4a16a1a, and the bypass-load and
drain-load figures from ``make bypass-load`` and ``make drain-load`` on
commit 4a16a1a.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LP-1
     - The replica feed XM5 had 33 mV across it at ss_cold, so the pair ran
       90 uA at ss_cold and 205 uA at ss_hot against 297 uA at tt.
     - high
     - The feed is a loop: XM6 drains into SENSE, fed from PBIAS by XM9,
       and the PMOS follower XM10 takes SENSE back to BIAS, so a mirror of
       the reference with 0.3 to 0.4 V across it sets the pair. XM1 and
       XM7 have 45 fingers each. XR4 is 39 kohm so that OUTC settles in
       the start-up time.
     - Row ``buffer_ratio`` (buffer over reference current within 20% of
       13.87, its tt ratio): 12.55 to 14.88. Row ``buffer_loop_pm``: worst
       67.9 deg at ff_cold. Rows ``buffer_startup`` and
       ``buffer_startup_ramp``: worst 1.73 and 0.19 us at ss_cold (release
       run).
   * - LP-2
     - DN and DP carried no estimate of the route to the inductors nor of
       the inductors' own capacitance, and RFIN none for the route from
       the pad.
     - high
     - Each inductor carries 65 fF in himra, and himra_core puts 30 fF on
       DN and DP and 15 fF on RFIN, each with the wire it assumes. The
       trims are re-centred at 16.7 um (DN) and 18.2 um (DP), and the
       datasheet states the drain capacitance as an application condition.
     - ``tests/test_estimates.py`` holds the estimates until the core is
       drawn. The ac and noise benches at every corner with them: gain
       worst 12.66 dB and noise figure worst 5.43 dB (release run).
       ``make drain-load``: with 40 fF more on each drain the gain at
       ss_cold is 10.25 dB and the noise figure at ss_hot 5.88 dB, with
       20 fF less 13.76 dB and 5.26 dB.
   * - LP-3
     - The slow corners held too little S11 and noise margin for the
       bypass load and the core wiring.
     - medium
     - The follower is fed at the slow corners and the trims are chosen
       from S11 at ss_cold against the noise figure at ss_hot. The S11
       target of -8.5 dB with the bypass load is not met after three
       recorded attempts (record of design failures, section 22) and
       stands in ``signoff/pending``.
     - ``make bypass-load``: worst S11 -8.47, -8.08, -8.14 and -8.69 dB,
       noise figure 4.36, 4.84, 5.58 and 3.54 dB and gain 15.29, 11.96,
       12.41 and 14.60 dB at tt, ss_cold, ss_hot and ff_cold.
   * - LP-4
     - The planted follower slip was aimed at a row that it improves.
     - medium
     - The slip was computed on the fed follower first. XM7 in 6 of 45
       fingers moved the model's IIP3 to -12.24, -12.90, -10.64 and
       -10.68 dBm, and XM7 in 5 of 45 (a dropped digit) to -12.82,
       -13.43, -11.07 and -11.43 dBm at tt, ss_cold, ss_hot and ff_cold
       (model bench on a patched copy). The 5-finger slip is planted and
       aimed at the own row ``model_iip3`` (the stretch row's -10 dBm at
       every corner), which it misses by 3.4 dB at ss_cold.
     - The fault ``buffer_pull_fingers`` at every corner, caught (release
       run). The clean model's IIP3 is -4.56 dBm at worst (tt).
   * - LP-5
     - CI ran two single-thread power sweeps of about 25 minutes each.
     - medium
     - The p1db bench is a command bench that runs every level alone, in
       parallel, and fits the model beside it for the P1dB agreement. The
       model bench keeps its fits and model runs, so the fault reruns a
       bench of about three minutes a corner.
     - Rows ``p1db_small_signal`` (0.030 dB), ``p1db_settled``
       (0.0004 dB) and ``model_p1db_agreement`` (0.19 dB) at tt, with the
       transistor P1dB at -13.06 dBm (release run). ``.ci/run`` on a clean
       clone of commit 8ee41b1 took 17 min 51 s, against 51 min 54 s
       before and the 20 minutes aimed at, with the drawn blocks'
       sign-off and the unit tests run beside the whole LNA's.
   * - LP-6
     - The model's rest current was fitted at 848 uA against 297 uA drawn,
       and the stack noise was rescaled to meet OUTC.
     - low
     - The rest current is the block's supply current and only the
       alpha-power exponent of the knee is fitted (1.96 at tt). The drain
       noise densities come from the stack's .noise at OUTC device by
       device.
     - The model bench's fit log and ``tests/test_model.py``. ``make
       records`` records a transistor power sweep at ss_cold against the
       model (HIMRA model records).

7 Findings of the review of the margin plan
===========================================

The plan for the margin at the slow corners was reviewed by reading it
before the work. Its findings and where each is covered are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - MR-1
     - A row on the follower's current within 30% of tt fails at ss_cold
       whatever the feed, because the reference runs 30% low there.
     - high
     - The row holds the buffer's current over the reference's within 20%
       of its tt ratio.
     - Row ``buffer_ratio``, as LP-1.
   * - MR-2
     - Of the three levers named for the feed, raising the PMOS gate has
       the wrong sign, lower density spends the gain and a sink needs an
       unbudgeted loop.
     - high
     - A loop was taken, with 45 fingers in the pair, so that its V_GS and
       V_SG fit at ss_cold. The loop has its phase-margin row and its
       start-up rows.
     - Rows ``buffer_loop_pm``, ``buffer_startup`` and
       ``buffer_startup_ramp``, as LP-1.
   * - MR-3
     - A slip aimed at the model's gain would pass once the follower is
       fed.
     - high
     - The slip is aimed at the model's IIP3, as LP-4.
     - As LP-4.
   * - MR-4
     - Centring the tanks between ss and ff_cold costs the slow corners,
       and the inductor estimate may be low.
     - medium
     - The trims are split and chosen at ss_cold against ss_hot, and each
       inductor carries 65 fF, inside the 55 to 85 fF of the kit's Magic
       coefficients.
     - ``make drain-load``, as LP-2.
   * - MR-5
     - Moving the model's sweep to another bench still leaves two
       25-minute sweeps.
     - medium
     - One sweep, as parallel single-level decks, which starts at -30 dBm
       with 11 levels and adds levels only where the gain has not yet
       fallen 1 dB.
     - As LP-5.
