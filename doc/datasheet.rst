.. ----------------------------------------------------------------------
.. datasheet.rst    HIMRA datasheet
.. ----------------------------------------------------------------------

==========================================
HIMRA 2.2 GHz low-noise amplifier
==========================================

1 Description
=============

HIMRA is a 2.2 GHz low-noise amplifier for the receiver of a
battery-powered sensor-node radio, on IHP SG13G2 with sg13_lv MOS at
1.2 V. It is a current-reused common-gate LNA. An NMOS common-gate device
(MN) sits over a PMOS common-gate device (MP), and their sources meet at
the input node XS. One DC branch serves both devices while the signal sees
them in parallel, so their summed transconductance matches the 50 ohm
antenna port without a choke or a matching network.

Each drain has its own off-core 7 nH tank inductor. Two capacitors combine
the drains into a push-pull source follower, which drives the 150 fF gate
of the mixer. A replica loop sets the stack current from a beta-multiplier
reference, and the EN pin powers the whole amplifier down. For strong
signals the BYP pin switches the stack off and passes RFIN through a
switched path to the follower, with the input terminated in about 50 ohm
(section 6). The block diagram is shown below.

::

                   VDD                         VDD
                    |                           |
                   LTN (off core)            follower
   RFIN --+-- Cin --XS--[MN]--DN--Ccn--+         |
          |          |                 OUTC--[buffer]--RFOUT --|| 150 fF mixer gate
        Cpad        [MP]--DP--Ccp------+
        100 fF       |     |
                    VSS   LTP (off core)--VSS
          MN gate on GN, held by Cdec; MP gate on VSS; MP n-well on XS

   [ref: beta multiplier, start-up] --PBIAS, NBIAS--> [bias: replica at 1/24, 5T OTA] --GN--> MN
                                                  \--> buffer feed loop (replica of one finger each)
   EN, BYP --> [pd: inverter, stop gate, clamps on GN, PBIAS, NBIAS] --ENB--> ref start-up
                                                                  \--STOP--> OTA headers, GN clamp

          +--[MST]--RT--VSS                 termination, on in bypass
   RFIN --+--[MS1]--MID--[MS2]--BLK--||CB--OUTC    series T, on in bypass
                     |           |
                   [MSH]       [MHOLD]           MSH grounds MID in the amplifier mode,
                    VSS         VSS               MHOLD grounds BLK while EN is low
   BYP, ENB --> [bypass driver: BON = BYP and EN, BONB]

2 Pins
======

The pins of the ``himra`` cell are listed in the table below, in the order
of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Description
   * - RFIN
     - RF input
     - Input from the 50 ohm antenna port. It is coupled through Cin (about
       10 pF) to XS, so it carries no DC. The pad adds about 100 fF. In
       bypass, the input level is limited as given in section 9.
   * - RFOUT
     - RF output
     - Source-follower output, DC coupled. It drives the mixer gate
       (150 fF) directly.
   * - EN
     - Digital input
     - Enable, active high, in the VDD domain. It drives gates only. When EN
       is low, GN, PBIAS and NBIAS are clamped and the amplifier draws only
       leakage, whatever BYP is.
   * - BYP
     - Digital input
     - Bypass, active high, in the VDD domain, acting only while EN is high.
       It drives gates only. When BYP is high the stack is off, RFIN is
       terminated and passed to the follower (section 6).
   * - VDD
     - Supply
     - 1.2 V supply. The NMOS tank inductor LTN is returned to it.
   * - VSS
     - Ground
     - Ground and substrate. The PMOS tank inductor LTP is returned to it.

3 Operating conditions
======================

The amplifier is specified over the conditions in the table below,
except that at 135 fF on each drain the noise figure at ss_hot fails its
6 dB limit.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.14
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Source resistance at RFIN
     -
     - 50
     -
     - ohm
   * - Load capacitance at RFOUT
     -
     - 150
     -
     - fF
   * - Tank inductance, LTN and LTP
     -
     - 7
     -
     - nH
   * - Tank inductor Q at 2.2 GHz
     -
     - 10
     -
     -
   * - Capacitance at each drain from its inductor and route
     - 75
     - 95
     - 135
     - fF

The tanks are centred on 95 fF at each drain outside the core: 65 fF of
the inductor's own capacitance and 30 fF of route. An inductor and route
that add 20 fF less or 40 fF more detune the tanks, with the figures given
in the table below (``make drain-load`` on commit 4a16a1a, before the
bypass cell, and not rerun with it). With the bypass cell in place, 40 fF
more on each drain fails the noise figure row at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Gain, -20 fF (dB)
     - Gain, +40 fF (dB)
     - S11, -20 fF (dB)
     - S11, +40 fF (dB)
     - NF, -20 fF (dB)
     - NF, +40 fF (dB)
   * - tt
     - 15.32
     - 14.65
     - -8.64
     - -9.00
     - 4.25
     - 4.46
   * - ss_cold
     - 13.76
     - 10.25
     - -8.22
     - -8.60
     - 4.52
     - 5.16
   * - ss_hot
     - 14.08
     - 10.80
     - -8.29
     - -8.67
     - 5.26
     - 5.88
   * - ff_cold
     - 13.57
     - 16.00
     - -8.94
     - -9.19
     - 3.56
     - 3.46

Every figure in sections 4 and 5 is taken at the four sign-off corners
given in the table below. The slow corners take the kit's worst-case
resistor, capacitor and HBT models and the fast corner its best-case ones.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 16 26

   * - Corner
     - Process
     - VDD
     - Temp
     - res, cap, hbt
     - Chosen for
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
     - typical figures
   * - ss_cold
     - ss
     - 1.14 V
     - -20 C
     - wcs
     - headroom, slowest start-up
   * - ss_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
     - gain and noise figure
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs
     - input match, loop phase margin

The six crossings of supply, temperature and passives that the corners
leave out are recorded in HIMRA crossings, section 2.

4 Electrical characteristics
============================

The table below gives every row of the specification. Min and Max are the
least and greatest value over the conditions listed, and Typ is the value
at tt. Rows marked with mismatch samples are taken over the fixed-seed
mismatch run at tt. The Netlist column says what was simulated. In every
row on transistors the stack and the buffer are simulated from their
extracted layouts and the reference, the bias loop and the power-down cell
from their schematics. Rows marked "model" come from the Verilog-A model.

.. include:: datasheet_characteristics.rst

The supply current of each block at every corner is given in the table
below. It is measured by the power bench on a copy of the core whose
blocks each draw from their own source, and the copy must draw within 15%
of the LNA itself. The buffer's feed loop holds its current near 13 to 15
times the reference's at every corner.

.. include:: datasheet_split.rst

5 Typical curves
================

The curves below are taken with a 50 ohm source at RFIN and 150 fF at
RFOUT, at the four corners unless a caption says otherwise. Each caption
names the sign-off run that made the curve.

.. figure:: datasheet_s11.png

   Input reflection at the 50 ohm port from 1 to 4 GHz, with the 100 fF pad
   estimate. The dashed line is the limit over the 2.0 to 2.5 GHz band.
   Run: |run|.

.. figure:: datasheet_gain.png

   Voltage gain from the available source voltage to RFOUT into 150 fF,
   from 1 to 4 GHz. Run: |run|.

.. figure:: datasheet_nf.png

   Noise figure from 1 to 4 GHz for a 50 ohm source at 290 K. Run: |run|.

.. figure:: datasheet_startup.png

   Stack current after EN rises, from the power-down state. Run: |run|.

.. figure:: datasheet_loop.png

   Loop gain of the replica bias loop, broken at the error amplifier's
   output by double injection, with the phase margin of each corner.
   Run: |run|.

.. figure:: datasheet_p1db.png

   Gain against available input power for a single 2.2 GHz tone, on
   transistors at tt, with the input 1 dB compression point. Run: |run|.

.. figure:: datasheet_model_p1db.png

   Gain against available input power for a single 2.2 GHz tone, on the
   model with each corner's parameters. Run: |run|.

.. figure:: datasheet_model_two_tone.png

   Fundamental and lower third-order product per tone against available
   input power per tone, on the model at tt with tones at 2.19 and
   2.21 GHz. Both output tones are referred to the input through the
   small-signal gain. The dotted lines extend the slopes of 1 and 3 from
   the lowest level. Run: |run|.

6 Bypass mode
=============

For strong signals the amplifier can be taken out of the path. With EN and
BYP high the power-down cell raises STOP, which turns the bias loop's
headers off and clamps GN low, so the stack carries no current. The
reference and the follower keep running. In the bypass cell the driver
raises BON (BYP and EN), which turns on the termination switch MST in
series with RT and the series T from RFIN to OUTC: MS1 from RFIN to MID,
MS2 from MID to BLK, and the DC block CB (1 pF) from BLK to OUTC. Every
switch sits at 0 V DC, so a gate at VDD turns it fully on. The follower
drives the mixer gate from OUTC in both modes, and RFOUT keeps its DC
level.

In the amplifier mode BON is low and BONB grounds MID through MSH. OUTC
then sees only MS2's off capacitance and BLK's wiring in series with CB,
and RFIN sees MS1's and MST's drain junctions (about 15 fF in all on the
extracted cell). Every row of section 4 is taken with the bypass cell in
place and off. MHOLD grounds BLK while EN is low. With EN high BLK floats
and follows OUTC, so CB needs no charge when the amplifier starts.

The table below gives the bypass figures at every corner, on transistors
with the stack, the buffer and the bypass cell extracted. The entry time
runs from BYP rising until the stack current stays under 1% of its
amplifier-mode value, and the exit time from BYP falling until it stays
within 2% of its final value. The RFOUT step is the difference of RFOUT's
settled level between the two modes, and the excursion the largest
departure from it within 1 us of the change. On entry after an
amplifier-mode start RFOUT dips by several hundred mV, because MS2 takes
BLK, which has floated up with OUTC, to 0 V through CB; the table gives
the time until RFOUT is back within 10 mV of its level. The start-up time runs from
EN rising with BYP already high until the supply current stays within 2%
of its final value, worst of three enables.

.. include:: datasheet_bypass.rst

The rows held in bypass, with their limits, are listed in section 4
(bypass_s11, bypass_gain, bypass_p1db, bypass_power, bypass_standby,
bypass_exit, bypass_entry, bypass_startup, bypass_startup_ramp and
function_bypass). The curves below are taken in bypass with a 50 ohm
source at RFIN and 150 fF at RFOUT. The gain falls toward 2.0 GHz,
because with the stack off the drain tanks in series with the coupling
capacitors load OUTC in a notch near the low band edge.

.. figure:: datasheet_bypass_s11.png

   Input reflection in bypass from 1 to 4 GHz, with the 100 fF pad
   estimate. The dashed line is the limit over the 2.0 to 2.5 GHz band.
   Run: |run|.

.. figure:: datasheet_bypass_gain.png

   Voltage gain in bypass from the available source voltage to RFOUT into
   150 fF, from 1 to 4 GHz. The bar marks the limits at 2.2 GHz.
   Run: |run|.

7 Layout
========

The stack, the buffer and the bypass cell are drawn. The reference, the
bias loop and the power-down cell are not drawn. The sizes of the drawn
blocks, from the GDS of the run named in section 4, are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Size
     - Area
   * - himra_stack
     - 161.3 x 125.4 um
     - 20,227 um2
   * - himra_buffer
     - 74.1 x 36.1 um
     - 2,675 um2
   * - himra_bypass
     - 40.1 x 27.2 um
     - 1,091 um2

.. figure:: layout_himra_stack.png
   :width: 80%

   Layout of himra_stack (MN, MP, Cin, Cdec, the tank and combining
   capacitors), pictured by ``make plots`` from the GDS of ``make layout``.

.. figure:: layout_himra_buffer.png
   :width: 50%

   Layout of himra_buffer, pictured by ``make plots`` from the GDS of
   ``make layout``.

.. figure:: layout_himra_bypass.png
   :width: 40%

   Layout of himra_bypass (the switch row, RT, CB, MHOLD and the driver
   below the switches), pictured by ``make plots`` from the GDS of
   ``make layout``.

8 Use of the model
==================

The behavioural model ``model/himra.va`` is a Verilog-A module for
system simulation from 2.0 to 2.5 GHz in both modes. It is compiled by
OpenVAF (``make model`` writes ``build/model/himra.osdi``) and holds these
parts:

- a nodal admittance g + j w c between every pair of RFIN, XS, DN, DP and
  OUTC, one set for the amplifier mode and one for bypass, with the
  stack's transconductance inside the first set,
- Cin and the bypass path from RFIN to OUTC as series RC branches, and the
  100 fF pad,
- the stack's square and cubic terms from XS into each drain, off in
  bypass,
- the off-core tanks (7 nH with the series loss of Q = 10 and the
  inductor's own 65 fF),
- the push-pull follower, an NMOS push and a PMOS pull that carry the
  block's rest current and each follow the alpha-power law
  I = I_rest (1 + g v / (alpha I_rest))^alpha with a smooth cutoff, so
  that the pull grows as OUTC falls, with the pull's share of the
  transconductance, its quadrature part, the gate-source capacitance and
  the output conductance,
- white noise at each drain and at the follower output, and the thermal
  noise of the tank losses and of the OUTC bias feed.

The two sets of admittances are blended by a smooth weight of V(BYP), 0
under 0.3 V and 1 over 0.9 V. The model card ``himra_fit`` is fitted at
each corner by the model bench (``meas/model.py``) from block runs only:
the stack with its bias, tanks and the bypass cell off, the follower into
its 150 fF load, and the bypass block (the core less the pad, with its
tanks and BYP high). Each admittance is a lumped equivalent fitted over
2.0 to 2.5 GHz from the block's ac sweeps. The drain noise densities come
from the stack's .noise at OUTC device by device, the square and cubic
terms from a stepped tone on the stack, the pull's share from the
follower's two-port with and without PGATE held at AC ground, the rest
current from the follower block's supply current, and alpha alone from a
stepped 2.2 GHz tone at OUTC. The bypass set is what remains of the
bypass block once Cin, the model's follower and the through path are
taken out. The card of each corner is written to ``himra_fit.spice`` in
that corner's run folder. A deck loads the OSDI file (``osdi
build/model/himra.osdi`` in its ``.spiceinit``), includes
``model/himra_model.spice`` and the card, and places ``himra_model``,
which has the pins of ``himra``. EN and VDD are not modelled, the model
has no DC operating point of its own, and its bypass path carries no
noise.

The table below compares the model with the transistors at each corner,
from the model bench of the run named in section 4. The whole LNA on
transistors is simulated in the same bench, in both modes. Its errors at
the band edges and in bypass are held by the rows model_gain_2g0,
model_gain_2g5, model_s11_2g0, model_s11_2g5 and model_bypass_gain.

.. include:: datasheet_model.rst

9 Limitations
=============

The figures above hold under the following assumptions. The figures in
this section come from the run named in section 4.

- The tank inductors LTN and LTP are off core. They are simulated as a
  lumped 7 nH with the series loss that gives Q = 10 at 2.2 GHz, because
  the kit has no inductor model. Inductors of lower Q reduce the gain and
  raise the noise figure.
- The pad at RFIN is a 100 fF estimate, not an extracted pad. The input
  match depends on it directly.
- There is no ESD device at any pin.
- With the bypass cell drawn and off, the worst S11 is -8.61 dB at tt and
  -8.23 dB at ss_cold, inside the limit of section 4 but over the design
  target of -9 dB at every corner, and the noise figure at ss_hot is
  5.61 dB, over the design target of 5.6 dB. The cell's off load on OUTC
  costs about 0.8 dB of gain at the slow corners. HIMRA crossings,
  section 2, gives the crossings.
- In bypass the stack is off but not isolated. A tone of a few hundred mV
  at XS turns MN and MP on at its peaks, so the gain rises with level
  from about +1 dBm (by 2 dB at +4 dBm at tt) before it falls. The bypass
  row is held at the level where the gain first departs 1 dB either way.
- In bypass GN is held at 0 V while DN swings about VDD with the signal.
  At the upper levels of the bypass power sweep, MN's gate-drain voltage
  therefore exceeds the kit's 1.65 V gate rating. The bypass mode is
  specified for available input power up to -10 dBm, the bypass_p1db
  limit.
- In bypass the gain falls toward 2.0 GHz (to -11.6 dB at ff_cold), as
  the drain tanks in series with the coupling capacitors notch OUTC.
- After an enable with BYP high, the supply current settles within 2% in
  up to 2.51 us (ss_cold), against 1.75 us in the amplifier mode, because
  the feed must also charge CB to OUTC's level.
- On entry into bypass after an amplifier-mode start, RFOUT dips by up to
  0.45 V and returns within 10 mV in up to 0.75 us (ss_cold), as BLK is
  taken from OUTC's level to 0 V through CB.
- The switches MS1, MSH, MS2 and MST use the kit's quasi-static card,
  because the RF card stopped every transient that switched them. The
  model's bypass path carries no noise.
