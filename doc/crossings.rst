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
cell from their schematics. Every figure below is from one such run on the
design as committed with the tank trims at 20 um and the buffer's diode
resistor at 76 um.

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
and is printed here for the record.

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
     - -8.70
     - -8.57
     - -9.02
     - -9.34
     - -9.09
     - -9.60
   * - gain at 2.2 GHz (dB)
     - 15.52
     - 15.77
     - 16.77
     - 13.90
     - 16.04
     - 14.07
   * - noise figure (dB)
     - 3.67
     - 4.26
     - 4.33
     - 5.03
     - 3.76
     - 3.96
   * - input P1dB (dBm)
     - -18.8
     - -16.1
     - -16.8
     - -14.1
     - -19.5
     - -17.2
   * - stack current (uA)
     - 708
     - 1164
     - 1126
     - 930
     - 675
     - 709
   * - power (mW)
     - 1.52
     - 2.52
     - 2.82
     - 2.33
     - 1.44
     - 1.74
   * - standby current (uA)
     - 0.002
     - 1.07
     - 1.21
     - 0.057
     - 0.008
     - 0.067
   * - headroom (mV)
     - 80
     - 380
     - 574
     - 350
     - 211
     - 511
   * - loop error (mV)
     - 11.8
     - 6.0
     - 16.7
     - 0.27
     - 5.3
     - 7.8
   * - settling after enable (us)
     - 0.32
     - 0.09
     - 0.18
     - 0.11
     - 0.21
     - 0.14
   * - loop phase margin (deg)
     - 78.7
     - 74.0
     - 73.5
     - 76.9
     - 76.7
     - 74.4

Every block works at every crossing: the reference and the loop start
after each enable and after the supply ramp, the loop keeps at least 73
degrees of margin, and every locked limit that holds at the four corners
would also hold here. The misses below are of the project's own rows and
design targets, and each stands in ``signoff/pending``.

- The loop error reaches 11.8 mV at ss_cold_bcs and 16.7 mV at ff_hot_high
  against the project's 10 mV row. At ff_hot_high the output-side input
  device of the amplifier runs with 0.28 V across it and the diode side
  with 0.59 V, and drain-induced barrier lowering between the two gives
  about 14 mV of systematic offset at the shifted inputs. A 2 um input
  pair brought it to 14.1 mV and 10.7 mV at 62 degrees of margin at
  ff_cold, and a 3 um pair to 12.7 mV and 10.0 mV at 48 degrees, which
  fails the loop_pm row, so the 1 um pair was kept (trial runs of the
  startup and loop benches).
- The standby current is 1.07 uA at ff_hot_low and 1.21 uA at ff_hot_high
  against the project's 1 uA row. With EN low and GN clamped, MN's
  subthreshold leakage (156 um at 85 C with nearly VDD across it) flows
  through the stack to MP and is 0.70 uA of the total at ff_hot_high
  (operating point with EN low).
- The headroom is 80 mV at ss_cold_bcs against the 100 mV design target
  (the locked 60 mV row is set at ss_cold, where it is 106 mV).
- The worst S11 is -8.70 dB at ss_cold_bcs and -8.57 dB at ff_hot_low, at
  the top of the band, against the -9 dB design target.
