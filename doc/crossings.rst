.. ----------------------------------------------------------------------
.. crossings.rst    block benches at the corner crossings
.. ----------------------------------------------------------------------

=================
HIMRA crossings
=================

The four sign-off corners do not cross every extreme of supply, temperature
and passives. Six crossings are run outside CI by ``make crossings``, which
runs the ac, noise, p1db, power, startup, loop, buffer_loop, bypass, mode
and startup_bypass benches once at each, with ``signoff sim`` on
``signoff/crossings/crossings.toml``. The drawn blocks are simulated from
their extracted netlists (the stack with its n-well junction added) and
the reference, the bias loop and the power-down cell from their
schematics. Every figure in section 2 is from one such run on commit
618f91c, before the bypass cell (48 min 48 s with 8 cores, four benches at
a time), and section 3 gives the bypass cell's runs.

1 Crossings
===========

The crossings are defined in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 44

   * - Crossing
     - Process
     - VDD
     - Temp
     - res, cap
     - Risk
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -20 C
     - bcs
     - headroom and loop error with a low-ohmic X resistor and set point
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
     - most stack current at the lowest supply, S11 on the high side
   * - ff_hot_high
     - ff
     - 1.32 V
     - 85 C
     - typ
     - standby current, loop error at the top of the amplifier's range
   * - ss_hot_high
     - ss
     - 1.32 V
     - 85 C
     - wcs
     - noise figure
   * - tt_cold_low
     - tt
     - 1.14 V
     - -20 C
     - typ
     - the buffer's P1dB without the detuning of the MIM corners
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs
     - passives against transistors, the other way

2 Results
=========

The figures of each crossing are listed below. Power is a row at tt only
and is printed here for the record, and the stretch noise row is likewise
set at tt only.

.. include:: crossings_table.rst

Every locked row holds at every crossing: s11, gain, nf, p1db, power,
standby, headroom, startup, startup_ramp and loop_pm, with the headroom
at 101 mV at ss_cold_bcs, above the project's 100 mV target. The bias
loop keeps at least 62.6 degrees of margin (ff_hot_low) and its error
stays under its 10 mV limit, closest with 9.9 mV at ss_cold_bcs and
9.7 mV at ff_hot_high. The buffer settles within 1.32 us of each enable.
The run ends in error, because one bench gave no figure: ``make
crossings`` fails where a bench prints none.

The misses below are listed as they were printed. Those of rows set at
tt only are findings outside the rows' corners; the others are of design
targets. Each that is not a row of power or of the stretch noise figure
stands in ``signoff/pending``.

- At ss_cold_bcs the feed loop of the buffer stops regulating. The
  replica pair needs BIAS near 1.156 V, over the 1.14 V supply, so BIAS
  sits at the supply, the loop gain at 1 kHz is 0.111 and the buffer_loop
  bench gives no phase margin; the buffer's current over the reference's
  is 11.04 against the 11.1 to 16.6 of buffer_ratio. Three changes that
  bring the loop back each cost 0.07 dB or more of noise figure at
  ss_hot, where the design target has 0.02 dB left with the bypass load
  (record of design failures, section 25).
- The model's P1dB lies 3.78 dB above the transistors at ss_cold_bcs
  (-5.59 against -9.37 dBm), where the feed loop does not regulate, and
  3.11 and 1.99 dB below them at ff_cold_wcs and ss_hot_high;
  model_p1db_agreement holds it within 1 dB at tt, and it lies within
  0.63 dB at the other three crossings. Two causes were read from the
  run's stack sweeps and from copies of its level and model decks at
  ff_cold_wcs with RFIN and OUTC saved. At ss_cold_bcs MP's current at
  the tone rises 2.2% up to 79 mV at RFIN and then clips, so the cubic
  term that the model fits over the levels compressed by at most 0.5 dB
  is expansive (a3p +0.020) and the model misses the clip. At
  ff_cold_wcs the transistors' input conductance falls with level, as a
  common-gate input follows its compressing drain current, and the tone
  at RFIN rises 0.36 dB from -18 to -12 dBm; the model's input current
  is linear in RFIN and its tone there falls 0.22 dB, which makes 0.76
  of the 0.87 dB gap at -12 dBm. ss_hot_high was not run this way.
- The p1db bench's small-signal gain lies 0.062 dB (ff_cold_wcs) and
  0.050 dB (ss_hot_high) from the ac gain, against the 0.05 dB of
  p1db_small_signal at tt.
- The worst S11 is -8.10 dB at ss_cold_bcs, -8.41 dB at ff_hot_low and
  -8.54 dB at tt_cold_low, against the -9 dB design target (the locked
  -8 dB row holds).
- power_target (1.2 mW at tt) reads 1.61, 1.41 and 1.32 mW at
  ff_hot_high, ff_hot_low and ss_hot_high, and nf_stretch (4.5 dB at tt)
  5.06 and 4.52 dB at ss_hot_high and ff_hot_low.

3 Bypass cell at the crossings
==============================

The bypass, mode and startup_bypass benches were run at each crossing on
commit efc2d7a, with the stack, the buffer and the bypass cell extracted,
by the same ``signoff sim`` calls that ``make crossings`` makes. The
figures are given in the table below. The entry dip is RFOUT's largest
excursion on entry into bypass after an amplifier-mode start, and its
recovery the time until RFOUT is back within 10 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Crossing
     - Bypass S11 (dB)
     - Bypass gain (dB)
     - Power (mW)
     - Exit (us)
     - Entry dip (mV)
     - Recovery (us)
     - Start-up in bypass (us)
   * - ss_cold_bcs
     - -11.32
     - -4.30
     - 0.238
     - 1.04
     - 442
     - 0.54
     - 1.75
   * - ff_hot_low
     - -11.06
     - -4.18
     - 0.445
     - 0.59
     - 326
     - 0.16
     - 0.80
   * - ff_hot_high
     - -10.64
     - -3.41
     - 0.516
     - 0.50
     - 336
     - 0.21
     - 1.02
   * - ss_hot_high
     - -10.05
     - -3.70
     - 0.424
     - 0.85
     - 450
     - 0.39
     - 1.57
   * - tt_cold_low
     - -10.62
     - -3.77
     - 0.265
     - 0.91
     - 436
     - 0.41
     - 1.76
   * - ff_cold_wcs
     - -10.24
     - -3.81
     - 0.338
     - 0.57
     - 402
     - 0.42
     - 1.89

Every bypass row holds at every crossing. The standby current with BYP
high is closest to its 1 uA at the hot fast crossings (0.86 uA at
ff_hot_high, 0.81 uA at ff_hot_low), where the power bench's standby
current with BYP low reads about the same.
The bypass_standby row reads 0.2 nA at ss_cold_bcs, which sign-off takes
for a figure without its unit's prefix, so the mode bench now lists
standby_ua as printed. The stack's leakage in bypass reaches 0.6 uA at
the hot fast crossings, under the 1 uA that the bypass guards allow.

The same run of ``make crossings`` was stopped for time after the
amplifier-mode benches at ss_cold_bcs and ff_hot_low. There the worst S11
reads -7.99 dB at ss_cold_bcs, over the locked -8 dB, against -8.10 dB
before the bypass cell, and -8.25 dB at ff_hot_low. The noise figure reads
4.13 and 4.58 dB, the stack's start-up 1.10 us at ss_cold_bcs, and the
bias loop's phase margin 71.3 and 62.6 degrees. The p1db sweep at
ss_cold_bcs passed its 45 minutes with the machine shared and gave no
value. The amplifier-mode figures of section 2 at the other four
crossings are from before the bypass cell. Both gaps stand in
``signoff/pending``.
