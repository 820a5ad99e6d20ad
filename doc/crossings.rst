.. ----------------------------------------------------------------------
.. crossings.rst    block benches at the corner crossings
.. ----------------------------------------------------------------------

=================
HIMRA crossings
=================

The four sign-off corners do not cross every extreme of supply, temperature
and passives. Six crossings are run outside CI by ``make crossings``, which
runs the ac, noise, p1db, power, startup and loop benches once at each, with
``signoff sim`` on ``signoff/crossings/crossings.toml``. The stack and the
buffer are simulated from their extracted netlists (the stack with its
n-well junction added) and the reference, the bias loop and the power-down
cell from their schematics. Every figure below is from one such run on
commit bdc55f8, the low-power point with the push-pull buffer, in which
the p1db bench was rerun at each crossing with its 45-minute limit.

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

Every block works at every crossing: the reference and the loop start
after each enable and after the supply ramp, the loop keeps at least
62 degrees of margin, and every locked limit that holds at the four
corners also holds here. The project's own rows are met at every crossing,
the loop error closest to its 10 mV limit with 9.9 mV at ss_cold_bcs and
9.7 mV at ff_hot_high. The headroom at ss_cold_bcs is now 101 mV, above
the 100 mV design target that the release before the low-power point
missed there. The misses below are of design targets, and each stands in
``signoff/pending``.

- The worst S11 is -8.27 dB at ss_cold_bcs, -8.61 dB at ff_hot_low and
  -8.69 dB at tt_cold_low, against the -9 dB design target (the locked
  -8 dB row holds).
