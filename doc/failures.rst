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
half of it. S_az is now a 1u switch with a dummy of 0.865 times its size
(section 2.5).

2.4 Follower headroom at ss_cold
--------------------------------

A 10u/1u follower had 0.91 V of source-gate voltage, so SHO reached 2.84 V at
a hold level of 1.93 V and the follower's gain fell to 0.989. It is now
40u/1u, which gives 0.81 V and 2.74 V.

2.5 Detector node in low-gain integration
-----------------------------------------

In low gain load stayed high through integration, so C_rl and Ch sat on
OUT while it ramped at up to 0.12 V/us. At 24 nA the OTA delivered about
0.3 uA through its 180 uS, and DET stood off VREF by the input that this
took for the whole integration. The reset testbench read only high gain,
dark and at 1.2 nA up to 1.2 us after release, so no testbench saw it. It
now reads low gain at 12 and 24 nA and the 1.2 nA run to the end of
integration (NINT = 100). With the old timing it read DET 1.27 mV (12 nA)
and 2.33 mV (24 nA) below VREF at tt on the extracted core.

Without C_rl three sources remain, each pulling DET below VREF: the auto-zero
residue (0.09 to 0.22 mV), the ramp current into Ch and OUT's junctions and
wiring (about 0.5 pF) across gm (0.41 to 0.53 mV at 24 nA), and the OTA's
finite gain over OUT's 1.1 to 1.2 V of swing (0.27 to 0.35 mV). The steps
are listed below, each as the largest DET error at 24 nA from 1 us after
release to the end of integration, printed by ``signoff sim
signoff/biaxel.toml reset --corner CORNER`` on the extracted core.

1. Load falls at cycle 24 in both gains: tt 0.92, ss_cold 0.97, ss_hot
   1.03 and ff_hot 0.91 mV. The row is missed at ss_hot. Low-gain
   integration without C_rl keeps 68.5 to 74.3 degrees of loop margin at
   26.5 to 34.3 MHz.
2. The OTA's bias raised by a third (master of three units, taper source
   narrowed to keep 1.25 uA): tt 0.87 and ss_hot 0.99 mV. gm rose by 20%
   and the finite-gain term by 0.03 mV.
3. The input pair widened from 24u to 36u a side (gm 250 uS at 20 uA, Cin
   41 fF): tt 0.80 and ss_hot 0.92 mV, with low-gain integration at 68.8
   degrees or more.
4. The auto-zero dummy narrowed from 0.9u to 0.865u, which brought the
   residue at tt from -0.17 to +0.005 mV: tt 0.63, ss_cold 0.70, ss_hot
   0.80 and ff_hot 0.58 mV.

Two other ways were measured and left. NMOS cascodes of 2 um length cut the
finite-gain term by a third, but took low-gain integration from 70.8 to
59.5 degrees at ff_hot on the schematic, because the folding nodes carry
their gates. Doubling the OTA's bias gave 55% more gm, but the mirror at
45 uA lost headroom and the finite-gain term of the OTA alone grew from
0.24 to 0.31 mV at tt, so it gained little over the step by a third.

With load falling in low gain, and the model's low-gain island taken as the
high-gain island plus C1, the model's low-gain noise floor at 10 us rose
from 554 to 663 e- at tt (``make records``, ``doc/records.rst``). No row
holds low-gain noise.

2.6 Low gain with neither Ch nor C_rl on OUT
--------------------------------------------

Once load fell in low gain too, the integrator passed through low gain with
reset, auto-zero, clamp, load and sample all low: every low-gain frame from
cycle 0 to 0.5, and a low-gain CDS frame from the baseline sample to c = 11.
OUT then carried only its junctions and wiring, and in low gain the feedback
factor from OUT is several times that of high gain, so the loop crossed unity
at 84 to 101 MHz, where the OTA's own poles left 41.7 to 43.3 degrees
(``signoff sim signoff/ctia_core.toml ctia_loop --corner
tt,ss_cold,ss_hot,ff_hot``, extracted core). ctia_loop measured the
high-gain form of the state but not this one. It now measures both.

The ways tried are listed below. Each was added to a copy of the extracted
core's netlist of that run, and its figures are the state's least and
largest margin over the four corners.

1. A fixed 0.3 pF on OUT: 64.0 to 66.1 degrees. It was left, because OUT's
   ramp current into it would stand at DET through every integration, as
   Ch's does (section 2.5).
2. A shunt from X to VREF behind the existing gain switch: 52.7 to 54.7
   degrees with 0.2 pF, 57.3 to 59.8 with 0.3 pF and 61.1 to 63.8 with
   0.4 pF. With XSG widened to 6u, 0.3 pF gave 58.6 to 61.2. The switch
   and C1 make a pole at X.
3. The mirror's fingers shortened from 6u/2u to 3u/1u: the mirror's pole
   moved up and low-gain integration rose to 80.8 degrees or more, but the
   crossing rose to 114 to 139 MHz and the state kept only 45.6 to 46.7.
4. A shunt C2 on DET through its own 2u switch: 59.7 to 62.9 degrees with
   0.3 pF and 68.6 to 73.4 with 0.5 pF.

C2 of 0.5 pF is drawn, parked at VREF in high gain through XSLB. On the
extracted core the state keeps 68.7 (ss_cold) to 73.5 degrees at 33 to 45
MHz. DET draws no ramp current into C2, because it holds still, and the
high-gain island grows only by XSL's junction and Y's wiring. The low-gain
island grows from about 0.36 to 0.88 pF at tt, so the model's low-gain noise
floor at 10 us rose from 663 to 954 e- at tt, and its dynamic range from
67.3 to 64.2 dB (``make records``, ``doc/records.rst``). No row holds
low-gain noise.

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

3.5 Follower behind the settling bench
--------------------------------------

The settling bench drove SHO through 3.6 kohm from a stiff source. With the
core's own follower in its place, the read leg's charge sharing pulled SHO
down by 0.47 V on an upward step, and the 5 uA source recharged it at about
25 V/us, so buffer_settle read 60.9 ns at ss_hot. IB_SF is now 20 uA and the
follower runs at 10 uA, which gives 55.3 ns with the buffer unchanged.

3.6 Margins of the buffer rows
------------------------------

Both buffer rows were to get 10% of margin (54 ns, 66 degrees) at every
corner within the 1.7 mA supply row. The attempts below were run at the
corners that bind (settling at ss_hot, margin at ff_hot and ss_cold) with
the follower at 10 uA.

1. Output stage at 1.2 mA, wider output devices: 57.7 ns and 66.0 degrees at
   ff_hot. The slower edge kept a tail of 1 to 5 mV with a time constant of
   10 to 17 ns.
2. Rz from 2.1 to 3.6 kohm and Cc from 1.0 to 1.3 pF with that stage: the
   tail stayed, so each gain in speed cost margin (52.7 ns with 59.1
   degrees, 56.8 ns with 65.4 degrees).
3. The tail came from NBIAS, the gate of the output sink, whose 10 uA diode
   took about 17 ns to recover the kick of each step. At 40 uA the tail
   fell to a third: 46.9 ns and 65.0 degrees at ff_hot, but 61.2 degrees at
   ss_cold, where the wide input pairs raised the unity-gain frequency to
   80 MHz with both pairs on.
4. Narrower input pairs (NMOS 7u, PMOS 18u), Cc of 1.1 pF, the output
   cascode gate CASO also at 40 uA and the output stage back to 1.1 mA.
   This met both rows: 48.4 ns at ss_hot and 67.5 degrees at ss_cold, the
   worst corners, at 1.46 mA for the buffer at ss_hot.

The 40 ns stretch was not reached. Variants that settled in 45 ns (Cc of
0.9 to 1.0 pF) kept only 55 to 59 degrees, so the stretch needs more output
current than the supply row leaves.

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
------------------------------------------------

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

4.11 Reset switch named in the noise sum
----------------------------------------

The noise sum took the reset switch's share by its instance names
(``xcore.xsrst``). The extracted core renumbers its devices, so the sum
found nothing. The three devices are now found by their connection to the
T-switch's middle node RSTM, which holds for the schematic and the
extraction alike.

5 Channel wiring
================

5.1 GAIN pin shorted to the gain strobe
---------------------------------------

The level shifter of the gain strobe drove a net named ``gain`` in
``design/channel.spice``, and SPICE names are not case sensitive, so it was
the port GAIN. The sequencer's frame-latched gain select was shorted to the
pin. The short stayed hidden because the channel bench held GAIN at 0 V
through an ideal source for every frame, so the latched select always
matched the pin and the level shifter drove a net that a source held. The
net is now ``gsel``, and the bench raises GAIN through 1 kohm in the middle
of a high-gain integration and then runs low-gain frames.

6 Layout
========

6.1 TopMetal1 corner at the C_az riser
--------------------------------------

The INM riser from the auto-zero switch to the top plate of C_az stood 0.42
um past the plate's left edge, and the corner it made was narrower than the
1.64 um of TM1.a. The riser now shares the plate's left edge.

6.2 NWell near a ptap inside thick oxide
----------------------------------------

The OTA's ptap ring sat 0.24 um from the VDD NWell, which is legal outside
thick oxide, but NW.f1 asks 0.62 um inside it. The ring now stops 0.68 um
below the well.

6.3 Junction area of the auto-zero dummy
----------------------------------------

The dummy XSAZD has drain and source on INM, and Magic gave it the whole
Metal1 area of INM as junction (2.6 um2), about 2 fF that is not there. INM is routed
on Metal2 in the switch block, which leaves 0.57 um2 of source area.

6.4 OUT dummies beside DET
--------------------------

The ring dummies carry OUT on both plates, and those beside DET's crossing
of the ring added about 0.5 fF between DET and OUT. The dummies at the
crossings and beside them are left out, the places beside the crossings hold
X screens, and DET to OUT extracts at 0.64 fF, mostly each C0 unit's own
fringe.

6.5 Well rings on one net
-------------------------

NBL.b is checked polygon by polygon, so two ntap rings on VDD needed 1.5 um
between them even where a drawn NWell joined them.

6.6 Bank drawn at its schematic values
--------------------------------------

The bank was drawn with 5 fF units for both capacitors, so the extraction
added to both gains. On the extracted core at tt the effective high-gain
capacitance was 10.71 fF, and X carried 27.9 fF to OUT from its TopMetal1
runs over OUT's Metal5, so the low-gain capacitance was 229 fF and the gain
ratio 21.4 rather than 20. C0's halves are now 1.71 um squares and C1's
units and the dummies 1.63 um squares, each centred in its old place under
the same top plate, which gives 10.09 fF, a ratio of 19.95 and 28.7 fF from
X to OUT at tt. The top plate keeps the 1.65 um that TM1.a needs, so on a
C1 unit it overhangs the MIM by 10 nm on each side.


7 Frame timing
==============

7.1 Shortest frames integrate almost nothing
--------------------------------------------

The nint testbench (extracted core, four corners) read frames at NINT = 2
with 3 to 17 ns of effective integration instead of about 200 ns, 91 to 99%
below two hundredths of a NINT = 100 frame. Integration is counted from the rising
edge at which reset falls, but the tapered reset switch conducts for 200 to
270 ns after it, so the loop still holds DET through most of a two-cycle
frame. NINT of 0 and 1 are still taken as 2 and read exactly as NINT = 2.
No fix is made in this release, because counting from the end of the taper
changes the timing table. The datasheet states the effective integration
time and its offset of 1.8 to 2.7 cycles (section 10).


8 Build
=======

8.1 Two layout builds at once
-----------------------------

A CI run failed one fault's build with FileNotFoundError on
/tmp/via_stack_code_pre.py. The kit's PCell library preprocesses its via
stack module into that one fixed name under the temporary folder and deletes
it after loading, and two fault copies drew the core at the same moment. The
Makefile now gives every KLayout run a temporary folder of its own under
build/tmp.


9 Model
=======

9.1 Settling from slew and one pole
-----------------------------------

The model's buffer settling was 79.9 ns at ss_hot where its own transistor
step settled in 48.4 ns, and 27 to 38 ns elsewhere. The model slewed until
the error equalled the slew rate times one time constant and then decayed
with that constant, which was taken between 10 and 2 mV. Below about 20 mV
the step response does not follow the main loop: the slower edge overshoots
by 5 to 60 mV and then decays with a tail of 3.6 to 10 ns from a pole and
zero pair, while the main loop's constant is 2 to 3 ns. The model now takes
the main time constant above the overshoot, the overshoot itself as the
knee, and the tail's constant below it, each from least-squares lines
through the error's last crossings of 30 levels. A first try with both
constants from two crossings each missed by up to 17%, because the
overshoot falls inside the main window at ff_hot.

9.2 Low-gain island read in series with OUT's load
--------------------------------------------------

Once C_rl left OUT in low-gain integration (section 2.5), ``make records``
stopped at the bcs corners, because the island that the .ac read at DET
took C1 in series with OUT's small load and came out below Cf, which
``model.feedback_factor`` refuses. The model now takes the low-gain island
as the high-gain island plus what the gain switch adds at DET, C1 and C2,
read as DET's capacitance with OUT at AC ground at 1 MHz in each gain
(``model.low_gain_island``).


10 Simulation time
==================

10.1 Whole-channel runs over the CI budget
------------------------------------------

CI took 49 minutes on 8 cores. ngspice's accounting of the channel bench at
tt found two causes. Any XSPICE device makes ngspice lower trtol from 7 to 1
for the whole circuit, which added half again as many time points. The
clock's four corners a cycle are breakpoints, after each of which the step
restarts at a tenth of the last one, so the clock alone took 60% of the
time points. The extracted core costs 1.4 times the schematic one for each
point, and the co-simulation itself 9%. The channel, nint and powerup
decks and the model's frame pair now restore trtol to 7 and set reltol to
1e-3, which halves their run time. The clock's edges are the bench's
stimulus and are kept. The figures before and after are in the datasheet.

10.2 Time-step settings on the overload bench
---------------------------------------------

The first CI run with the settings of 10.1 in every whole-channel deck
failed overload_recovery at ff_hot with 5.8 mV against 2 mV, and moved it
from 0.11 to 1.12 mV at tt and from 0.10 to 0.89 mV at ss_hot. The first
dark frame after the overload reads a step of 2.4 V that the buffer settles
into the ADC's 10 pF, and its last millivolt moves with the integration
tolerance. At ff_hot trtol of 7 alone read 1.61 mV and reltol of 1e-3 alone
1.96 mV, against 0.80 mV with neither and 0.62 mV with reltol of 1e-5.
The overload deck keeps trtol of 1 and reltol of 1e-4, and every other
figure stayed within a tenth of its margin.

10.3 Power-up of the split bias at tt
-------------------------------------

With the bias block split into bias_master and four bias_output cells (the
follower's 20 uA as two outputs instead of one double-width sink), the
channel testbench and the model's frame pair stopped at tt with "Timestep
too small" at 0.515 us, during the supply ramp, where the seven level
shifters and the ADC input's shifter resolve together with VDDD near
0.6 V. ngspice named VREF. The other corners ran, with the same figures as
before the split. Only the two settings of 10.1 together failed: either one
alone passed, and so did every small change tried with both (vntol 1e-7,
chgtol 1e-15 or 1e-16, rshunt 1e15, trtol 5), so the case is an edge of the
step control rather than a fault of the circuit. With vntol of 1e-7 in both
netlists the tt figures before and after the split were equal, and the
redrawn bank (6.6) runs at every corner with the settings of 10.1 as they
are. The same stop met the channel testbench with the schematic core at
ss_cold (``--schematic``, outside CI), at 4.18 us during the first reset
taper, where ngspice named IREF. No strobe or clock edge fell there, and
again trtol 7 alone, reltol 1e-3 alone, vntol 1e-7, trtol 5 or a 5 ns step
limit each passed. No setting was changed. ngspice repeats a run exactly,
so a netlist that passes keeps passing, but a later change to the channel
can meet the same edge at another point. Its cause inside the solver was
not found.

10.4 Power-up of the variant at node IREF
-----------------------------------------

A whole-variant deck that ramps VDD over 1 us stopped at 0.52 us at tt
with "Timestep too small" at node IREF under the configuration's own
time-step control (gear, reltol 1e-4, no xtrtol), as review case D11
records. That exact stop did not recur on the netlist with the CDS
sequencer, but the power-up deck of the variant below met it again at
ss_cold, at 0.68 us. The testbenches fed IREF from an ideal 10 uA source,
which has no compliance and no pin behind it. It drove IREF to 0.84 V while
VDD was at 0.15 V and held the node above VDD until 0.4 us, so the 13
cascodes of the bias outputs were powered through their gates from the
reference. The node then carried only its 5 fF of wire and the cascode
gates. Three forms of the reference were tried at ss_cold:

- a source whose current falls to zero with its headroom, as
  10 uA (1 - exp(-V/0.1 V)) above zero headroom, stopped the variant's
  power-up deck at 0.68 us under the testbenches' settings (xtrtol 7,
  reltol 1e-3), and with 1 pF on the pin it ran there, but it stopped the
  nint testbench at 0.68 us in CI;
- the ideal source with 1 pF on the pin ran both;
- a smooth step in the headroom, 5 uA (1 + tanh((V - 0.3 V)/0.1 V)), with
  1 pF on the pin ran both.

The first form has a corner in its slope at zero headroom, and every stop
fell while VDDD passed 0.73 V at ss_cold, so the cause inside the solver is
an edge of the step control, as in 10.3, which the pin's capacitance and a
smooth compliance both move away from. The testbenches of the whole channel
and the variant now take IREF from ``benches/iref_source.spice``, the third
form, which is within 1e-12 of 10 uA above the 1.7 V of headroom that the
master leaves it and so changes no figure in operation. In CI the third
form then stopped the powerup testbench at tt with VDD first, at 1.60 us
with VDDD at 0.71 V, again at IREF. That testbench alone keeps its
reference ramped with VDD, as part of its supply-order stimulus, with which
its eight runs pass. ``make startup``
(outside CI) powers both variants up at the four corners under both
settings (datasheet section 14.5), and with the OTA before 2.5 each of the
16 runs reached the first frame's reset phase with OUT, SHO and IREF at
their operating points.

With the OTA of 2.5 the nint testbench stopped once more at node IREF
under the testbenches' settings, at ss_cold at 0.68 us of the power-up and
at ff_hot at 30.4 us, in frame 4's integration, where VDD is long settled.
With trtol still restored to 7 and the configuration's reltol of 1e-4 in
place of 1e-3, ``signoff sim signoff/biaxel.toml nint`` ran through at both
corners, and so did trtol of 1 with reltol of 1e-3. The nint testbench now
keeps reltol at 1e-4, the stricter of the two, at about 1.7 times the CPU
time. ``make startup`` then stopped the variant at ss_cold under the
testbenches' settings, at 0.67 us at node IREF, while the other 15 runs,
the variant at ss_cold under the configuration's own control among them,
reached the first frame's reset phase. The quad and quad_cds testbenches
use those settings and ran through at ss_cold in CI, so they are
unchanged, but they stand on the same edge of the step control. Outside
CI the channel testbench with the core from its schematic stopped at node
IREF at tt (4.23 us) and at ss_cold (88.2 us).

With C2 in the core (section 2.6), the model's whole-channel run stopped at
node IREF at ss_cold, 0.67 us into the power-up, under the same settings
(``make records``). Under trtol of 1 with reltol of 1e-3 it ran through in
70 s of CPU time, and under trtol of 7 with the configuration's reltol of
1e-4 in 81 s, against 49 s at tt before. It now keeps reltol at 1e-4, as
the nint testbench does. ``make startup`` on the core with C2 again stopped
the variant at ss_cold under the testbenches' settings, at 0.68 us at node
IREF, and the other 15 runs reached the first frame's reset phase.

In the fresh-clone CI on the same design the powerup testbench stopped at
node IREF at ff_hot with VDD first, 1.48 us into the supply ramp, under
trtol of 7 and reltol of 1e-3, where the other seven runs passed. A copy of
that deck with reltol of 1e-4 stopped at tt at 1.59 us, and one with
ngspice's own trtol of 1 for XSPICE circuits ran through at both, in 1.28
times the CPU time at tt. The powerup testbench now keeps trtol at 1 with
reltol of 1e-3, and ``signoff sim signoff/biaxel.toml powerup --corner
tt,ss_cold,ss_hot,ff_hot`` ran all eight runs through, with powerup_order
at 0.022% or less against 1%. With C2 the schematic channel testbench ran
through at ss_cold and still stopped at tt, at 4.23 us at node IREF
(``signoff sim --schematic signoff/biaxel.toml channel``).

10.5 Read after an over-range channel
-------------------------------------

With 10 nA on channel 1 of the variant beside dark channels (normal mode,
high gain, NINT = 100), channel 2, which is read next, came out 1.26 mV
(tt) and 3.42 mV (ff_hot) above its all-dark reading, against 2 mV. The
clipped core's follower is cut off, so SHO1 and the buffer's input stand
at VDD while VOUT clips 45 to 50 mV below it and STAGE1 falls to about
0.3 V. When leg 1 opens, its charge lifts the floating input 90 mV above
VDD. After leg 2 closes, VOUT starts to fall only about 30 ns later, as
STAGE1 slews back, and settles about 85 ns after the leg, within the
100 ns read. A short deck of four followers from held levels with the
multiplexer, the buffer and the ADC input (``benches/over_range.spice``,
which no row uses) read 0.24 mV at ff_hot and 0.02 mV at tt with 0.1 ns
steps and reltol of 1e-4, but 4.1 and 1.6 mV with the whole-channel
settings (reltol of 1e-3 and steps up to 10 ns). A 1 ns step limit alone
gave 0.25 mV at ff_hot, 2 ns gave 0.29 mV and 3 ns 0.54 mV, while reltol of
1e-4 alone gave 0.60 mV. The residue was therefore the solver's step
across the buffer's recovery from its top rail, as in 10.2, and the design
is unchanged. The quad_cds testbench puts a breakpoint every 2 ns across
the reads of its normal-mode frames. The channel testbench met the same
error in CDS mode, where the baseline of the dark frame after the 25 nA
frame is read 2.8 us after the clipped signal, and it steps the reads of
its two dark CDS frames in the same way. The recovery leaves 10 to 15 ns of
the read, so a clamp on STAGE1 or on SHO would widen that margin, but no
row asks for it.

11 Logic flow
=============

11.1 Clock root over its fanout limit
-------------------------------------

The first flow run of the four-channel sequencer routed with no violation and
positive slack at both corners, but OpenSTA's ``report_check_types`` listed
the clock root over Liberty's fanout limit of 8. Clock-tree synthesis made 16
leaf clusters of the 64 sinks, and with buffers every 100 um the root buffer
drove all 16. The flow's figures were slack and routing violations only, so
none of them showed it. The variant's flow now places clock buffers every
50 um, which leaves no violator, and ``flow/slack.tcl`` writes the counts of
slew, capacitance and fanout violators, which the logic_rules row of both
configurations holds at zero. A copy of the variant's flow with buffers every
100 um, run once by ``signoff sim signoff/quad.toml sequencer_flow --corner
tt``, read one violator and missed logic_rules.

11.2 Clock root of the channel over its fanout limit
----------------------------------------------------

The CDS input and ADC_BASELINE added two flip-flops, which took the
channel's sequencer from 55 to 57 clock sinks. Clock-tree synthesis then
made 16 leaf clusters, as in the variant, and the first flow run read one
design-rule violator, the root buffer driving 16 loads against the fanout
limit of 8. The channel's flow now places clock buffers every 50 um as the
variant's does, which leaves no violator.
