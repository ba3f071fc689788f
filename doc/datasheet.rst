..
   ------------------------------------------------------------------------------
   datasheet.rst
   Biaxel channel datasheet
   ------------------------------------------------------------------------------

=================================
Biaxel auto-zeroed CTIA channel
=================================

1 Description
=============

Biaxel is one capacitive transimpedance channel for an external AlGaN UV
photodiode, built on the sg13_hv devices of IHP SG13G2. The photocurrent
leaves the detector node DET and is integrated on a MIM feedback capacitor of
10 fF (high gain) or 200 fF (low gain). The result is sampled at one instant
onto a 0.3 pF hold capacitor, and a PMOS source follower and a rail-to-rail
Miller buffer drive the 10 pF sampling capacitor of the on-chip SAR ADC.

The integrator is a single-stage folded-cascode OTA with no compensation
capacitor. It stores its own offset on C_az (1 pF) at its inverting input, so
DET sits at VREF. Every switch that touches DET or C_az sees almost no
voltage while it is open, because the clamp and the gain switch sit between
nodes held at VREF and the reset and auto-zero switches are T-switches whose
middle node is tied to VREF. The reset switch is opened by a gate ramp of
about 200 ns while the loop holds DET. A 2 pF load C_rl is switched onto OUT
while the amplifier runs at unity feedback, which keeps those loops stable and
narrows the noise sampled at reset release.

A SystemVerilog sequencer makes every strobe from a 10 MHz clock. Its outputs
reach the channel through kit buffer cells at VDDD and seven level shifters.

2 Operating conditions
======================

The channel is specified over the following conditions.

========================  ==========================  =======
Parameter                 Range                       Unit
========================  ==========================  =======
VDD                       3.0 to 3.6                  V
VDDD                      1.08 to 1.32                V
Temperature               -40 to 85                   C
IREF (into the pin)       10                          uA
VREF                      0.50                        V
Detector                  100 fF in parallel with 1e15 ohm
========================  ==========================  =======

At VDD above 3.3 V the gates of the rail-to-rail buffer and of the level
shifters see more than the kit's 3.3 V VGS rating. The supply range requires
it, so it is stated here as a reliability condition of the product.

3 Ports
=======

The channel has the following ports.

==============  =========  ==================  ==============================================
Port            Direction  Level               Function
==============  =========  ==================  ==============================================
VDD, VSS        supply     3.0 to 3.6 V        analog supply and ground
VDDD            supply     1.08 to 1.32 V      sequencer and level-shifter inputs
IREF            input      10 uA into the pin  bias reference current
VREF            input      0.50 V              detector bias and integrator reference
DET             input      at VREF             detector node; photocurrent leaves the node
CLK             input      1.2 V, 10 MHz       sequencer clock
RSTN            input      1.2 V               sequencer reset, active low
RUN             input      1.2 V               frames repeat while high
GAIN            input      1.2 V               0 selects 10 fF, 1 selects 200 fF
NINT[15:0]      input      1.2 V               integration time in clock cycles
VOUT            output     0.9 to 2.8 V        buffer output to the ADC sampling capacitor
ADC_SAMPLE      output     1.2 V               the ADC samples VOUT on its falling edge
==============  =========  ==================  ==============================================

The drawn core ctia_core has VREFA, the OTA's non-inverting input, as a port
of its own. It is tied to VREF in ``design/channel.spice`` so that a testbench
can break the loop there.

4 Operation
===========

A frame is a reset phase of 20 clock cycles followed by NINT cycles of
integration. Whole cycles are rising clock edges and half cycles falling
edges, counted from the end of the previous integration, as listed in the
following table.

=========  =====  =====================================================================
Cycle      Edge   Event
=========  =====  =====================================================================
0          rise   sample falls, so the hold capacitor keeps frame N
0.5        fall   autozero, clamp and load rise
1          rise   read and ADC_SAMPLE rise, and the buffer settles on SHO
2          rise   ADC_SAMPLE falls and the ADC samples VOUT
2.5        fall   read falls
3          rise   sample rises, and Ch tracks OUT until the end of integration
16         rise   autozero falls, and the offset is held on C_az
16.5       fall   reset rises, and the loop holds DET through S_rst
17         rise   clamp falls
20         rise   reset falls, the taper starts, and integration is counted from here
24         rise   load falls (high gain with NINT above 4 only)
20 + NINT  rise   sample falls
=========  =====  =====================================================================

Load falls at cycle 24, not 21, because the tapered reset switch conducts
for 150 to 210 ns after reset falls, and C_rl must stay on OUT while the
loop runs at unity feedback. With NINT of 4 or less, and in low gain, load
stays high through integration. NINT below 2 is taken as 2.

GAIN and NINT are latched at cycle 0, so a change takes effect in the next
frame. RSTN low holds autozero, clamp and load high and every other strobe
low. RUN low parks the channel in auto-zero once the current frame has been
read out, so the last frame reaches the ADC. ADC_SAMPLE pulses only in a
reset phase that follows an integration, so it stays low in the first reset
phase after RSTN or RUN rises.

5 Blocks
========

The channel is made of the following blocks. Currents are at 3.3 V and the
typical corner, from the schematic.

==========  ======================  ==============================================================  ===========
Block       File                    Contents                                                        Current
==========  ======================  ==============================================================  ===========
ctia_ota    design/ctia_ota.spice   folded cascode, PMOS pair 24u/0.45u (180 uS, 29 fF)             62 uA
fb_bank     design/fb_bank.spice    40 cap_cmim halves of 5 fF, gain switches                       0
ctia_core   design/ctia_core.spice  OTA, bank, C_az, C_rl, T-switches, taper, hold, follower        16 uA
buffer      design/buffer.spice     read leg, complementary folded input, class A output, rppd Rz   1.10 mA
bias        design/bias.spice       wide-swing cascode mirrors, three 10 uA outputs                 10 uA
lvlshift    design/lvlshift.spice   thin-oxide input inverter, cross-coupled hv shifter             switching
sequencer   rtl/sequencer.sv        strobes, Gray-coded integration counter                         VDDD
==========  ======================  ==============================================================  ===========

6 Performance
=============

Every figure below is from the schematic with junction areas and estimated
wire loads. Each was printed by ``signoff run signoff/biaxel.toml`` (the
sign-off that ``make test`` runs in CI) at the corner of its column. The
level-shifter row is the slower of VDD 3.0 and 3.6 V at each corner. The
level-shifter and bias rows are the project's own, and the bias error is taken over 30 fixed-seed mismatch samples at tt. The results
at the four locked corners are listed in the following table.

==================  ================  =========  =========  =========  =========  ============
Row                 Limit             tt         ss_cold    ss_hot     ff_hot     Bench
==================  ================  =========  =========  =========  =========  ============
inl                 at most 1 %       0.048      0.058      0.039      0.055      channel
function            at most 2 %       0.12       0.14       0.21       0.19       channel
function_typ        12.8 to 17.6      15.66      17.38      14.28      17.24      channel
supply_current      at most 1.7 mA    1.19       1.12       1.22       1.25       channel
buffer_settle       at most 60 ns     46.0       46.1       58.0       45.2       buffer_step
buffer_stability    at least 60 deg   68.1       63.3       74.4       62.3       buffer_loop
ctia_stability      at least 60 deg   81.9       81.2       82.2       81.3       ctia_loop
detector_settle     at most 1.0 us    0.50       0.49       0.53       0.49       reset
noise               at most 250 e-    196        174        213        216        noise
lvlshift_delay      at most 10 ns     1.51       1.70       2.30       1.46       lvlshift
bias_current        9.5 to 10.5 uA    10.05      10.02      10.04      10.09      bias
bias_compliance     9.5 to 10.5 uA    9.97       9.98       9.95       9.96       bias
==================  ================  =========  =========  =========  =========  ============

function_typ and supply_current are judged at tt alone, and their figures
at the other corners are given for information. The dark level at the ADC
input is 1.15 to 1.39 V and the 1.2 nA level 2.31 to 2.69 V over the
corners. Bias error after auto-zero, over 30 mismatch samples at tt, lies
between -0.18 and +0.20 mV as mean minus and plus three sigma, against 2 mV.
Before auto-zero the same samples give -12.0 to +11.8 mV.

The stretch rows are missed. The noise is 174 to 216 e- against 150 e-,
because the sum still counts the hard-reset island term (section 7). Buffer
settling is 45 to 58 ns against 40 ns, as the plan expected at 1.1 mA.

7 Noise
=======

The noise figure is an estimate from .noise plus sampled kT/C, because
ngspice has no periodic noise analysis and its devices are silent in
transient. ``benches/noise.spice`` runs .noise in each state and
``biaxel/noise_post.py`` adds the terms. The figures are from the same
sign-off run. The reset-switch term is kT times the
island plus Cf, as for a hard reset, because no transient-noise run shows the
taper acting yet. The reset switch's own share of the DET noise in reset is
taken out of the OTA term, since the switch term counts it. The terms in
electrons rms at each corner are listed in the following table.

======================================  =====  =======  ======  ======
Term                                    tt     ss_cold  ss_hot  ff_hot
======================================  =====  =======  ======  ======
reset switch, kT (island + Cf)          160    140      175     174
OTA on DET at reset release             100    91       107     113
OTA and sample switch at HOLD           50     44       55      54
auto-zero sample on C_az                9      7        11      9
follower, read leg and buffer           18     15       21      19
leakage shot noise                      0.4    0.4      0.8     0.8
total, root sum of squares              196    174      213     216
======================================  =====  =======  ======  ======

The island plus Cf is 157 to 158 fF and Cf is 9.1 to 11.0 fF over the
corners, both measured by the bench.

8 Plots
=======

``doc/plots/channel_transfer.png`` shows the ADC input against photocurrent
at the four corners, and below it the readings less the dark reading against
a line through zero, which is the measure of the function row. It
is generated by ``python3 -m biaxel.plots`` from the four channel run
folders of the sign-off run (``build/signoff/biaxel/spec/channel/CORNER``).

9 Verification
===============

CI runs ``.ci/run``, which builds the sequencer's co-simulation library
(``make build``), runs the pytest tests of the measurements and then
``signoff run`` on every configuration in ``signoff/``. In a fresh clone on
8 cores the sign-off's spec check took 474 s and the whole run about 8
minutes. The longest single run is the channel bench, about 5.5 minutes at
one corner. The sign-off ends in SIGNOFF OPEN, because the rows in section 10
have no bench yet.

10 Open items
=============

Every part that is not built yet, and every row that is not met, stands in
``signoff/pending``, which CI prints. At this release the model, the
sequencer bench, its reset test and flow, the layout of ctia_core and the
four planted faults are not built, so the rows model_agreement and the five
logic rows have no bench yet.
