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
commit 008f85c. A corner whose bench gave no figures is listed as failed
with its reason.

.. include:: model_records_table.rst

The model meets p1db_model and model_gain at every corner and crossing of
this record, and the stretch row iip3_stretch is met everywhere. With the
push-pull follower the model's P1dB lies between -14.98 dBm (ff_hot_high)
and -3.46 dBm (ss_cold_bcs). At ss_cold_bcs the transistor sweep of HIMRA
crossings does not compress by 1 dB up to its top level of -10 dBm.
