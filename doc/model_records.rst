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
the whole LNA in the same bench. Before these, ``make records`` runs the
p1db bench, the transistor power sweep with the fitted model beside it,
at ss_cold, where sign-off runs it only at tt.

1 Results
=========

The tables below are written by ``meas/records.py`` from ``make records``
on commit 9d5e2c2, which took 17 min 20 s with 8 cores. That commit
precedes the bypass mode and the model's admittances fitted over the band,
so the tables hold the earlier form of the model; ``make records`` has not
been rerun on the present model. A corner whose
bench gave no figures would be listed as failed with its reason; none was.

.. include:: model_records_table.rst

The model meets p1db_model and model_gain at every corner and crossing of
this record (gain error at most 0.05 dB), its noise figure lies within
0.03 dB of the transistors everywhere, and the stretch row iip3_stretch
is met everywhere (the model's IIP3 is -6.46 dBm at worst, at
ff_cold_wcs). The fitted follower rest current is the block's own supply
current, 261.6 uA at tt. The model's P1dB lies between -15.88 dBm
(ff_hot_high) and -5.59 dBm (ss_cold_bcs).

The transistor power sweep at ss_cold, the p1db bench of HIMRA crossings
run alone at that corner in the same record, reads -8.69 dBm, 0.52 dB
above the model's -9.21 dBm, inside the 1 dB that model_p1db_agreement
holds at tt. The same bench at the six crossings (``make crossings`` on
commit 618f91c, HIMRA crossings) reads the model 3.78 dB above the
transistors at ss_cold_bcs, where the buffer's feed loop does not
regulate, and 3.11 and 1.99 dB below them at ff_cold_wcs and
ss_hot_high. Those gaps are listed in the pending list as
crossing_model_p1db, with the two causes read at ss_cold_bcs and
ff_cold_wcs (HIMRA crossings, section 2): a cubic term fitted as
expansive ahead of a clip in MP, and an input port that does not follow
the compressing drain current.
