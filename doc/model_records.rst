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
commit 1dd8c9b. A corner whose bench gave no figures is listed as failed
with its reason.

.. include:: model_records_table.rst

The model meets p1db_model and model_gain at every corner and crossing of
this record, and its noise figure lies within 0.05 dB of the transistors'
everywhere. The stretch row iip3_stretch is missed at tt_cold_low
(-10.29 dBm against -10 dBm), where a gain of 16.0 dB ahead of the
follower meets a sink fitted at 465 uA, so the follower's slew limit is
reached at a lower input than at any other corner. It stands in
``signoff/pending``. The transistor P1dB at each crossing
comes from the ``make crossings`` run of HIMRA crossings, section 2, on
the same commit. Against it the model reads from 0.04 dB higher
(ss_cold_bcs and ff_hot_low) to 1.03 dB lower (-15.14 against -14.11 dBm
at ss_hot_high), so the model is mostly the pessimistic one.
