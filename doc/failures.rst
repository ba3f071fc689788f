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

2 Integrator core
=================

2.1 OTA gain of 450
-------------------

The first OTA had a DC gain of about 450, because its bottom NMOS mirror sat
in triode (0.17 V across it against 0.19 V of saturation voltage). The mirror
is now 60u/2u with a longer cascode-bias diode, so the folding nodes sit at
0.23 to 0.28 V, and the gain is 2000 to 6000 over the OUT range.

2.2 Floating plate of C_rl
--------------------------

With S_rl open the free plate of C_rl floated, the operating point failed
and OUT railed in high-gain integration. An NMOS on LOADB now parks the plate
at VREF, which also removes the kick on OUT when C_rl returns.

2.3 Half-size auto-zero dummy
-----------------------------

A half-size dummy on S_az left 4.4 mV of bias error with a 2u switch and
2.35 mV with a 1u switch. Both series devices of the T-switch open together,
and the small middle node sends about 90% of the channel charge to INM, not
half of it. S_az is now a 1u switch with a dummy of 0.9 times its size, which
gives 0.2 mV as mean and three sigma.

2.4 Follower headroom at ss_cold
--------------------------------

A 10u/1u follower had 0.91 V of source-gate voltage, so SHO reached 2.84 V at
a hold level of 1.93 V and the follower's gain fell to 0.989. It is now
40u/1u, which gives 0.81 V and 2.74 V.

3 Output buffer
===============

3.1 Slow settling tail
----------------------

The first cut settled in 61 to 66 ns at tt. The gate-drain capacitance of
the bare 0.9 mA sink coupled each output step into its bias node, which took
about 15 ns to recover. The sink is now cascoded with a gate bias of its own,
and the bias nodes carry MOS decoupling.

3.2 Fold node collapse in slewing
---------------------------------

The 60 uA fold sources carried less than the 80 uA that one input pair takes
while its partner's tail is switched over, so the fold node fell to 1.35 V
and its cascode cut off. The sources are now 110 uA.

3.3 Bottom mirror in triode
---------------------------

At 140 uA in the low-input region the bottom mirror was in triode, which cut
the unity-gain frequency at ss_hot to about 25 MHz. The mirror is now twice
as wide and its cascode gate higher.

3.4 Speed against margin over corners
-------------------------------------

ss_hot settled in 66 ns while ss_cold and ff_hot had 51 to 60 degrees at the
middle input level, because the bias current is fixed and Cc moves by 20%
between the passive corners. Rz was made longer, the pairs smaller (NMOS 10u,
PMOS 30u) and Cc 28 um square, which gives 58 ns and 62 degrees at the worst
corners.

4 Benches
=========

4.1 Supply thresholds inside the control block
----------------------------------------------

The level-shifter bench used ``vdd/2`` inside ``.control``, where a ``.param``
is not visible, so every figure was left uncomputed. The thresholds are now
taken from the saved supply nodes.

4.2 Bias operating point
------------------------

A scratch operating point of the bias block with an ideal 10 uA source into
the rppd and the cascode master did not converge at three of four corners.
The bias bench takes its operating point from a transient with IREF ramped.

4.3 Floating input in the loop and noise benches
-------------------------------------

With S_az open, INM is joined to DET only through C_az, so the noise bench
biases it through a noiseless resistor from OUT in series with a source that
sets OUT. At 1 Tohm, picoamps of leakage through the open S_az T-switch
moved INM by volts and OUT railed at 3.3 V, which left the OTA without gain
and its noise out of the sum. The paths are now 1 Gohm, which holds OUT at
1.0 V and puts their pole near 160 Hz, below every noise band. The loop
bench met the same failure and uses 1 Gohm as well, with a third path on
HOLD, which floats before sample rises.

4.5 Buffer input floating in the noise bench
--------------------------------------------

With the read leg open the buffer input has no DC path, and the operating
point of the noise bench failed at ss_cold. The read leg is now closed in
every state of that bench, and the follower keeps the buffer out of the
core's noise.

4.6 Reset switch counted twice in the noise sum
-----------------------------------------------

The .noise of DET in the reset state contains the reset switch's own thermal
noise, which is its kT/C on the island and is already the reset-switch term.
Taken whole, it gave 172 e- for the OTA term at tt. The per-device shares of
the reset switch are now taken out, which leaves 100 e-.

4.7 Parameters changed on one line
----------------------------------

``alterparam a=1 b=2`` applied only one of the two parameters, so two loop
states came out identical. Every alterparam now stands on its own line.

4.8 Edges counted from power-up
-------------------------------

The level shifters follow VDD while it ramps, so the read strobe rises during
power-up, and the buffer bench's measures that counted edges from zero took
the wrong ones. Each measure now starts from a time window.

4.9 Loop benches on a wrong operating point
-------------------------------------------

The buffer loop bench converged at one level to a state with the bias block
unpowered and at another failed every DC method, and the failed measure
repeated the level before. It now has nodesets on OUT and INM, a 1e12 ohm
shunt option and a sentinel value before each measure, so a failed measure
reads as a failed margin.

4.4 Feedback capacitance read through the bias paths
----------------------------------------------------

The first noise bench took Cf from the magnitude of OUT at 10 kHz, where the
1 Gohm path from DET to VREF is comparable with 1/(2 pi f Cf), and read
20 fF. It now takes the reactive part at 100 kHz, which gives 10.0 fF at tt.

4.10 Operating point before power-up
------------------------------------

The channel, reset and auto-zero benches ramp the supply from zero, but
ngspice still solved an operating point at time zero. With every switch off,
INM and the plates of C_az float, so Newton failed and the point came from
ngspice's transient fallback. These benches now start with ``uic`` from the
unpowered state, which is what a ramp from zero means.
