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
commit 1dd8c9b, with the cascoded bias amplifier and the standby header of
the set-point resistors.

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

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_high
     - ss_hot_high
     - tt_cold_low
     - ff_cold_wcs
   * - worst S11 (dB)
     - -8.72
     - -8.57
     - -9.04
     - -9.34
     - -9.10
     - -9.60
   * - gain at 2.2 GHz (dB)
     - 15.57
     - 15.76
     - 16.73
     - 13.90
     - 16.07
     - 14.03
   * - noise figure (dB)
     - 3.63
     - 4.27
     - 4.37
     - 5.03
     - 3.74
     - 3.98
   * - input P1dB (dBm)
     - -18.9
     - -16.1
     - -16.8
     - -14.1
     - -19.5
     - -17.1
   * - stack current (uA)
     - 727
     - 1156
     - 1101
     - 932
     - 684
     - 698
   * - power (mW)
     - 1.55
     - 2.52
     - 2.80
     - 2.34
     - 1.46
     - 1.74
   * - standby current (uA)
     - 0.000
     - 0.88
     - 0.92
     - 0.038
     - 0.001
     - 0.011
   * - headroom (mV)
     - 76
     - 381
     - 578
     - 350
     - 210
     - 513
   * - loop error (mV)
     - 4.2
     - 1.2
     - 3.0
     - 0.1
     - 1.2
     - 1.3
   * - settling after enable (us)
     - 0.47
     - 0.10
     - 0.10
     - 0.25
     - 0.38
     - 0.14
   * - loop phase margin (deg)
     - 78.3
     - 72.5
     - 72.0
     - 75.7
     - 75.8
     - 73.2

Every block works at every crossing: the reference and the loop start
after each enable and after the supply ramp, the loop keeps at least 72
degrees of margin, and every locked limit that holds at the four corners
would also hold here. The project's own loop-error and standby rows are
met at every crossing since the bias cell's amplifier was cascoded and
its set-point resistors were switched off in standby (record of design
failures, section 17). The misses below are of design targets, and each
stands in ``signoff/pending``.

- The headroom is 76 mV at ss_cold_bcs against the 100 mV design target
  (the locked 60 mV row is set at ss_cold, where it is 103 mV).
- The worst S11 is -8.72 dB at ss_cold_bcs and -8.57 dB at ff_hot_low, at
  the top of the band, against the -9 dB design target.
