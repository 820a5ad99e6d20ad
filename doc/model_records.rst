.. ----------------------------------------------------------------------
.. model_records.rst    model records at every corner and crossing
.. ----------------------------------------------------------------------

=====================
HIMRA model records
=====================

The model bench fits the Verilog-A model at one corner from simulations of
the stack and the follower alone, then runs the fitted model through a
single-tone power sweep and a two-tone test at 2.19 and 2.21 GHz. These
runs take about two minutes a corner, so the records of the four sign-off
corners and the six crossings are made outside CI by ``make records``,
which runs the model bench of ``signoff/crossings/crossings.toml`` at each
and writes the compression and two-tone curves of every corner to
``build/records``. The transistor gain and noise figure are simulated on
the whole LNA in the same bench.

1 Results
=========

The table below is written by ``meas/records.py`` from ``make records`` on
commit e132089. A corner whose bench gave no figures is listed as failed
with its reason.

.. include:: model_records_table.rst

The model meets p1db_model and model_gain at every corner and crossing of
this record, and its noise figure lies within 0.05 dB of the transistors'
everywhere. The stretch row iip3_stretch is missed at tt_cold_low
(-10.26 dBm against -10 dBm), where the sink runs at its lowest current
(465 uA fitted). The crossings table of HIMRA crossings, section 2, holds
the transistor P1dB at each crossing from an earlier run of the p1db
bench. Against it the model reads between 0.0 and 1.0 dB lower (for
example -20.16 against -19.5 dBm at tt_cold_low and -15.14 against
-14.1 dBm at ss_hot_high), so the model is the pessimistic one.
