..
   ------------------------------------------------------------------------------
   failures.rst
   Design failures met and their fixes
   ------------------------------------------------------------------------------

=======================
Biaxel failure notes
=======================

Each note gives what failed, its cause and its fix. Figures are from the
schematic.

1 Level shifter
===============

1.1 Slow output phase
---------------------

A single output inverter on each cross-coupled node gave 2.35 ns at ss_cold,
3.2 ns at ss_hot and 1.2 ns of skew between the phases. The weak PMOS loads,
which are weak so that the pull-downs can flip them at 3.6 V, had to charge
the large inverter gate. A small first inverter now stands between each node
and its output inverter, which brought ss_hot to 2.27 ns.

1.2 Stuck output read as fast
-----------------------------

An output that was already past half supply before its input edge gave a
negative delay in the bench, which would pass a stuck shifter. Such a crossing
now reads as the whole 100 ns window.

2 Benches
=========

2.1 Supply thresholds inside the control block
----------------------------------------------

The level-shifter bench used ``vdd/2`` inside ``.control``, where a ``.param``
is not visible, so every figure was left uncomputed. The thresholds are now
taken from the saved supply nodes.

2.2 Bias operating point
------------------------

A scratch operating point of the bias block with an ideal 10 uA source into
the rppd and the cascode master did not converge at three of four corners.
The bias bench takes its operating point from a transient with IREF ramped.

2.3 Floating input in the noise bench
-------------------------------------

With S_az open, INM is joined to DET only through C_az, so the noise bench
biases it through a noiseless resistor from OUT in series with a source that
sets OUT. At 1 Tohm, picoamps of leakage through the open S_az T-switch
moved INM by volts and OUT railed at 3.3 V, which left the OTA without gain
and its noise out of the sum. The paths are now 1 Gohm, which holds OUT at
1.0 V and puts their pole near 160 Hz, below every noise band.

2.4 Feedback capacitance read through the bias paths
----------------------------------------------------

The first noise bench took Cf from the magnitude of OUT at 10 kHz, where the
1 Gohm path from DET to VREF is comparable with 1/(2 pi f Cf), and read
20 fF. It now takes the reactive part at 100 kHz, which gives 10.0 fF at tt.
