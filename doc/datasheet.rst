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
voltage while it is open, because the clamp and the gain switches sit between
nodes held at VREF and the reset and auto-zero switches are T-switches whose
middle node is tied to VREF. The reset switch is opened by a gate ramp of
about 200 ns while the loop holds DET. A 2 pF load C_rl is switched onto OUT
while the amplifier runs at unity feedback, which keeps those loops stable and
narrows the noise sampled at reset release. In low gain the gain switches
put a 0.5 pF shunt C2 on DET with C1, which halves the loop's feedback factor,
so the loop keeps its margin while OUT carries neither Ch nor C_rl.

A SystemVerilog sequencer makes every strobe from a 10 MHz clock. Its outputs
reach the channel through kit buffer cells at VDDD and seven level shifters.

The integrator core ctia_core (the OTA, the feedback bank, C_az, the switches,
the taper driver, C_rl, the hold capacitor and the follower) is drawn from the
kit's PCells by ``layout/ctia_core.py``, and every channel testbench simulates
its extraction. The read leg, the buffer, the bias cells and the level
shifters are simulated from their schematics.

The four-channel variant (section 15) integrates four detectors at once with
four drawn cores on one set of strobes, and reads them one after another
through a four-input multiplexer of read legs into the same buffer.

2 Operating conditions
======================

The channel is specified over the following conditions.

========================  ================================  =======
Parameter                 Range                             Unit
========================  ================================  =======
VDD                       3.0 to 3.6                        V
VDDD                      1.08 to 1.32                      V
Temperature               -40 to 85                         C
IREF (into the pin)       10                                uA
VREF                      0.50                              V
Detector                  100 fF in parallel with 1e15 ohm
========================  ================================  =======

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
GAIN            input      1.2 V               0 selects 10 fF, 1 selects 200 fF, latched per frame
CDS             input      1.2 V               1 selects the CDS mode (section 4.1), latched per frame
NINT[15:0]      input      1.2 V               integration time in clock cycles
VOUT            output     0.9 to 2.8 V        buffer output to the ADC sampling capacitor
ADC_SAMPLE      output     1.2 V               the ADC samples VOUT on its falling edge
ADC_BASELINE    output     1.2 V               high around the baseline conversions of the CDS mode
==============  =========  ==================  ==============================================

buffer_settle holds for steps between the dark and the full-scale level.
At 3.0 V, 85 C and slow transistors, a 1.2 V step up to 2.8 V does not
settle to 1 mV within 60 ns, because the output stage runs short of
headroom at the top.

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
24         rise   load falls (NINT above 4 only)
20 + NINT  rise   sample falls
=========  =====  =====================================================================

Load falls at cycle 24, not 21, because the tapered reset switch conducts
for 150 to 210 ns after reset falls, and C_rl must stay on OUT while the
loop runs at unity feedback. It falls in both gains, because in low gain
the ramp current that C_rl would draw from OUT stands across the OTA's
input and moves DET off VREF for the whole integration (section 6). With
NINT of 4 or less load stays high through integration. NINT below 2 is
taken as 2.

GAIN and NINT are latched at cycle 0, so a change takes effect in the next
frame, and the frame read at that edge is disturbed (section 16). RSTN low
holds autozero, clamp and load high and every other strobe low. RUN low
parks the channel in auto-zero once the current frame has been
read out, so the last frame reaches the ADC. ADC_SAMPLE pulses only in a
reset phase that follows an integration, so it stays low in the first reset
phase after RSTN or RUN rises.

``doc/plots/channel_timing.png`` shows one frame of the channel testbench at
1.2 nA and high gain (frame 6, tt, extracted core): the level-shifted
strobes and ADC_SAMPLE above, and OUT, SHO and the ADC input below. OUT
steps by the reset pedestal (about 48 mV) when the taper ends, ramps through
integration, and is sampled at cycle 120, after which the ADC input takes
the held level in the read of the next reset phase. It is made by ``make
plots`` from ``frame_waves.txt``, which the channel testbench writes in its
run folder of the sign-off run.

4.1 CDS mode
------------

With CDS high at cycle 0 the frame is read twice through the same hold
capacitor, buffer and ADC: once after reset release (the baseline) and once
at the end of integration (the signal), as in normal mode. The difference of
the two conversions, which the ADC's user forms, holds no reset kT/C, no OTA
noise frozen at release, no auto-zero sample and no reset pedestal, because
these are charges that stay on the island for the whole frame. No analog
device is added. The reset phase is that of normal mode, and the
integration gains the events in the following table, with c counted in
cycles from reset falling (cycle 20).

=========  =====  =====================================================================
c          Edge   Event
=========  =====  =====================================================================
4          rise   load falls, as in normal mode
8          rise   sample falls, so the hold capacitor keeps the baseline
8.5        fall   ADC_BASELINE rises
9          rise   read and ADC_SAMPLE rise
10         rise   ADC_SAMPLE falls and the ADC samples the baseline
10.5       fall   read and ADC_BASELINE fall
11         rise   sample rises, and Ch tracks OUT again
NINT       rise   sample falls, and the signal is read in the next reset phase
=========  =====  =====================================================================

The baseline waits until c = 8 because DET is within 1 mV of VREF only
0.42 to 0.47 us after reset falls, and after load falls at c = 4 OUT settles
with a time constant of about 50 ns. NINT below 15 is taken as 15, so that
Ch has four cycles to pull OUT back before the signal is sampled. The
signal window, and so the difference, spans NINT less 8 cycles.
ADC_BASELINE is stable from 50 ns before the baseline's ADC_SAMPLE rise to
50 ns after its fall, and it never rises in normal mode, where every row of
the table of section 4 is unchanged. CDS is latched with GAIN and NINT, so
RUN low parks the channel after the signal of the last frame, whose
baseline was read before it. A conversion cut by RSTN is invalid.

5 Blocks
========

The channel is made of the following blocks. Currents are at 3.3 V and the
typical corner, from the testbenches named in section 14.

============  ========================  ==============================================================  ===========
Block         File                      Contents                                                        Current
============  ========================  ==============================================================  ===========
ctia_ota      design/ctia_ota.spice     folded cascode, PMOS pair 36u/0.45u (250 uS, 41 fF)             79 uA
fb_bank       design/fb_bank.spice      C0 as 2 and C1 as 38 cmim units, low-gain shunt C2, switches    0
follower      design/follower.spice     PMOS source follower from HOLD to SHO                           10 uA
ctia_core     design/ctia_core.spice    OTA, bank, C_az, C_rl, T-switches, taper, hold, follower        21 uA
read_leg      design/read_leg.spice     read transmission gate from SHO to the buffer's input           0
buffer_ota    design/buffer_ota.spice   complementary folded input, class A output, rppd Rz             1.42 mA
bias_master   design/bias_master.spice  wide-swing cascode master, IREF is the cascode gate             10 uA
bias_output   design/bias_output.spice  one 10 uA cascoded sink, four in the channel                    0
lvlshift      design/lvlshift.spice     thin-oxide input inverter, cross-coupled hv shifter             switching
sequencer     rtl/sequencer.sv          strobes, Gray-coded integration counter                         VDDD
============  ========================  ==============================================================  ===========

``design/channel.spice`` composes these cells directly, so that the
four-channel variant can reuse them: one read_leg in front of buffer_ota,
and bias_master with four bias_output instances, two of which make the
follower's 20 uA. A bias_output delivers its current to its consumer, whose
figure holds it. The OTA's figures are from an operating point of ctia_ota
alone at tt with 10 uA into IB, in a deck that is not kept. Its input pair
is wide so that it runs near weak inversion, because in low-gain
integration OUT's ramp current stands across gm at DET (section 6).

The buffer's output stage runs at 1.1 mA, and its two bias diodes that carry
the output devices' gates run at 40 uA, so a step does not leave a slow tail
behind. The follower runs at 10 uA so that it recharges SHO within about
20 ns after the read leg shares its charge.

6 Performance
=============

Every figure below was printed by ``signoff run signoff/biaxel.toml``, the
sign-off that ``make test`` runs in CI, in the fresh-clone CI on 430cc0d
(section 14), at the corner of its column. The
source column says which netlist made it. "Extracted core" means that
ctia_core was simulated from its extracted layout (capacitance only) and the
read leg, buffer, bias cells and level shifters from their schematics. "Schematic" rows
come from testbenches that do not contain the core. The level-shifter row is
the slower of VDD 3.0 and 3.6 V at each corner. The rows low_gain,
gain_change, lvlshift_delay, bias_current, bias_compliance, feedback_cap,
model_settle and model_gain are the project's own, and so are the special
cases of section 10. The
logic rows are in section 9. The results at the four locked corners are listed in the
following table.

==================  ================  =========  =========  =========  =========  ==============  ============
Row                 Limit             tt         ss_cold    ss_hot     ff_hot     Source          Bench
==================  ================  =========  =========  =========  =========  ==============  ============
inl                 at most 1 %       0.020      0.027      0.018      0.029      extracted core  channel
function            at most 2 %       0.105      0.130      0.241      0.191      extracted core  channel
function_typ        12.8 to 17.6      15.57      17.15      14.29      16.99      extracted core  channel
supply_current      at most 1.7 mA    1.54       1.49       1.54       1.57       extracted core  channel
low_gain            0.58 to 0.98      0.780      0.851      0.717      0.841      extracted core  channel
gain_change         at most 2 %       0.22       0.20       0.22       0.21       extracted core  channel
buffer_settle       at most 60 ns     38.1       39.0       48.4       35.6       schematic       buffer_step
buffer_stability    at least 60 deg   73.2       67.5       79.9       68.1       schematic       buffer_loop
ctia_stability      at least 60 deg   70.5       68.7       73.5       69.2       extracted core  ctia_loop
detector_settle     at most 1.0 us    0.45       0.44       0.47       0.46       extracted core  reset
noise               at most 250 e-    204        181        222        225        extracted core  noise
feedback_cap        9.0 to 12.0 fF    10.08      9.21       10.96      9.21       extracted core  noise
lvlshift_delay      at most 10 ns     1.51       1.70       2.30       1.46       schematic       lvlshift
bias_current        9.5 to 10.5 uA    10.05      10.02      10.04      10.09      schematic       bias
bias_compliance     9.5 to 10.5 uA    9.97       9.98       9.95       9.96       schematic       bias
model_agreement     at most 3 %       0.34       0.37       0.33       0.34       extracted core  model
model_settle        at most 10 %      5.8        6.2        5.0        7.6        model           model
model_gain          12.8 to 17.6      15.53      17.10      14.26      16.95      model           model_blocks
==================  ================  =========  =========  =========  =========  ==============  ============

function_typ and supply_current are judged at tt alone, and their figures at
the other corners are given for information. The conversion gains are at
the ADC input in uV per electron. model_gain is judged at tt in the
model_blocks testbench, and its other corners are from the model testbench.
feedback_cap is the effective high-gain feedback capacitance that the noise
testbench reads (section 7). Its window is C0's drawn 10 fF at the MIM's
0.9 and 1.1 of the bcs and wcs corners, plus the 1 fF that the layout may
couple from DET and INM to OUT. The low-gain window is the high-gain window
divided by the bank's ratio of 20 and widened by the MIM's 0.9 and 1.1 at the
bcs and wcs corners. The ratio of the two gains (function_typ over
low_gain) is 19.95 at tt and 19.93 to 20.22 over the corners, because the
bank is drawn smaller by what its extraction adds (section 11). The dark
level at the ADC input is 1.18 to 1.41 V and the 1.2 nA level 2.35 to
2.69 V over the corners.

ctia_core's own configuration, ``signoff run signoff/ctia_core.toml``, judges
DRC, LVS and ctia_stability on the drawn core alone and ends in SIGNOFF PASS.
Its ctia_stability figures equal the ones above (68.7 to 73.5 degrees).
ctia_stability is the least phase margin of eight loop states, listed in
the following table with their unity-gain frequencies from the same run.
The states with neither Ch nor C_rl on OUT are held by the CDS mode from the
baseline sample until sample rises again, and every frame passes through
one of them between cycle 0 and 0.5. Low-gain integration with C_rl on OUT
lasts from reset falling until load falls, and through frames of NINT of 4
or less. In low gain C2 joins DET and halves the feedback factor, and low
gain with neither Ch nor C_rl, the fastest loop, sets the row.

=======================================  ===========  ===========  ===========  ===========
State, degrees at MHz                    tt           ss_cold      ss_hot       ff_hot
=======================================  ===========  ===========  ===========  ===========
auto-zero before sample rises            79.9 at 11   79.1 at 14   80.2 at 9.2  79.2 at 12
auto-zero with Ch                        80.2 at 10   79.4 at 13   80.5 at 8.4  79.5 at 11
reset, high gain                         81.4 at 14   80.2 at 16   82.5 at 11   80.4 at 14
high-gain integration                    96.3 at 4.4  96.4 at 4.8  96.4 at 3.9  96.4 at 4.1
high gain, neither Ch nor C_rl           93.7 at 9.9  93.8 at 11   93.6 at 8.8  93.9 at 8.9
low-gain integration with C_rl           91.0 at 3.5  91.0 at 4.3  91.3 at 2.9  90.9 at 3.6
low-gain integration                     82.5 at 17   81.2 at 20   85.2 at 14   81.1 at 16
low gain, neither Ch nor C_rl            70.5 at 39   68.7 at 45   73.5 at 33   69.2 at 38
=======================================  ===========  ===========  ===========  ===========

detector_settle is the latest time after reset release at which DET lies
outside 1 mV of VREF, over four runs of the reset testbench: high gain
dark and at 1.2 nA, and low gain at 12 and 24 nA (half and full scale).
The lit runs are read to the end of integration at NINT = 100, because
OUT's ramp current and its swing from the auto-zero level stand at DET for
the whole frame. The largest distance of DET from VREF from 1 us after
release to the end of integration is listed in the following table, in mV,
from the same run. DET lies below VREF in every lit run.

=======================================  ======  =======  ======  ======
Run                                      tt      ss_cold  ss_hot  ff_hot
=======================================  ======  =======  ======  ======
high gain, 1.2 nA                        0.60    0.68     0.73    0.54
low gain, 12 nA                          0.32    0.37     0.46    0.23
low gain, 24 nA                          0.62    0.68     0.78    0.55
settling time, slowest run (us)          0.45    0.44     0.47    0.46
=======================================  ======  =======  ======  ======

The bias error is taken over 30 fixed-seed mismatch samples at the tt corner,
as mean minus and plus three sigma. The rows that the specification states on
extracted transistors are listed beside their schematic figures in the
following table. The schematic figures were printed by
``signoff sim signoff/biaxel.toml BENCH --schematic``.

==================  ================  ==============================  ==============================
Row                 Limit             Extracted core                  Schematic
==================  ================  ==============================  ==============================
inl                 at most 1 %       0.018 to 0.029                  0.035 to 0.060 (not tt)
detector_settle     at most 1.0 us    0.44 to 0.47                    0.43 to 0.45
bias_error          within 2 mV       -0.14 to +0.14 mV               +0.08 to +0.42 mV
bias_error_raw      reported          -5.88 to +7.11 mV               -10.57 to +10.65 mV
==================  ================  ==============================  ==============================

The schematic channel testbench stopped with "Timestep too small" at node
IREF at tt (4.23 us, in the first frame's reset taper), so it gave no
schematic inl there (``doc/failures.rst`` 10.4). The auto-zero dummy is
sized on the extracted core, whose residue it centres, so the schematic's
bias error sits 0.25 mV higher.

The stretch rows are missed. The noise is 181 to 225 e- against 150 e-,
because the sum counts the hard-reset island term (section 7). Buffer
settling is 35.6 to 48.4 ns against 40 ns. Faster buffers tried on the
schematic settled in 45 ns but kept only 55 to 59 degrees of margin, so the
stretch needs more output current than the supply row leaves.

6.1 CDS mode
------------

The channel testbench runs its CDS frames after the normal ones, in the
same run. Once GAIN has returned to high gain (through a short frame at
NINT = 4 that is not used), CDS is raised and nine frames follow at high
gain: dark, 0.3, 0.6 and 1.2 nA at NINT = 100, a dark frame with a charge
packet of 2000 electrons put onto DET by a 3.2 nA pulse at c = 2.5 to 3.5,
10 and 25 nA frames, a dark frame, and a 1.2 nA frame at NINT = 15. Each
frame gives a baseline and a signal conversion, and the testbench fails if
ADC_BASELINE is wrong at either edge of any ADC_SAMPLE pulse. The CDS
difference is the signal less the baseline. The rows are the project's
own, each at every corner on the extracted core, as listed in the following
table from the same sign-off run as section 6.

====================  ================  =========  =========  =========  =========
Row                   Limit             tt         ss_cold    ss_hot     ff_hot
====================  ================  =========  =========  =========  =========
cds_function          at most 2 %       0.122      0.137      0.255      0.196
cds_dark              within 2 mV       0.013      0.002      0.036      0.046
cds_rejection         at most 2 %       0.088      0.089      0.011      0.148
cds_over_range        within 2 mV       0.040      0.007      0.101      0.686
cds_over_range_flags  0 misjudged       0          0          0          0
cds_floor             at most 2 %       0.47       0.75       1.30       1.20
====================  ================  =========  =========  =========  =========

cds_function is the largest deviation of the 0.3 to 1.2 nA differences from
their line through zero, in % of the 1.2 nA difference. cds_dark is the
dark difference, which holds no pedestal. cds_rejection is the shift of the
packet frame's difference from the dark difference, in % of the shift of
its signal conversion, which is what normal mode would read. cds_floor
compares the NINT = 15 frame with the NINT = 100 line scaled by (15 - 8)/92.
The CDS gain over the 92-cycle window is 15.87 uV per electron at tt.

Above full scale the difference is not monotonic, because the baseline
already holds the current of the first eight cycles: at 10 nA the signal
clips while the baseline does not, so the difference reads as an in-range
current, and from about 16 to 23 nA the baseline clips too and the frame
reads as dark. The ADC's user must therefore apply the following test to
each pair: a pair whose signal conversion lies above VDD less 0.18 V is
over range and is discarded. The threshold is 2.82 V at 3.0 V, 3.12 V at
3.3 V and 3.42 V at 3.6 V. The in-range 1.2 nA signal reads at most
2.69 V over the corners, and a clipped signal at least 2.95 V
(cds_over_range_flags counts the pairs that the test misjudges).
cds_over_range is the difference of the dark frame after the 10 and 25 nA
frames against the clean dark difference. The reads of those two dark
frames are stepped at 2 ns, because the baseline read after a clipped
signal settles from the buffer's top rail (``doc/failures.rst`` 10.5).

7 Noise
=======

The noise figure is an estimate from .noise plus sampled kT/C, because
ngspice has no periodic noise analysis and its devices are silent in
transient. ``benches/noise.spice`` runs .noise in each state on the extracted
core and ``biaxel/noise_post.py`` adds the terms. The reset-switch term is kT
times the island plus Cf, as for a hard reset. Showing the tapered reset
acting would need time-varying channel noise modelled by hand, so the taper
is not credited. The reset switch's own share of the DET noise in reset is
taken out of the OTA term, since the switch term counts it. The terms in
electrons rms at each corner, from the same sign-off run, are listed in the
following table.

======================================  =====  =======  ======  ======
Term                                    tt     ss_cold  ss_hot  ff_hot
======================================  =====  =======  ======  ======
reset switch, kT (island + Cf)          167    147      183     182
OTA on DET at reset release             104    95       111     118
OTA and sample switch at HOLD           50     44       55      55
auto-zero sample on C_az                9      7        11      9
follower, read leg and buffer           19     17       22      20
leakage shot noise                      0.4    0.5      0.9     1.0
total, root sum of squares              204    181      222     225
======================================  =====  =======  ======  ======

The island plus Cf is 172 to 174 fF over the corners. The effective Cf that
the bench reads on the extracted core is 10.08 fF at tt (9.21 to 10.96 fF
over the corners with the MIM's corner factors). C0 is drawn as 9.32 fF, so
that the wiring's coupling from DET and INM to OUT brings it to 10 fF
(section 11). The project row feedback_cap holds it to 9.0 to 12.0 fF
(section 6). The leakage term takes
the current of DET at its operating point, which misses the leakage at INM
(section 8). The 33 fA that the model finds at ss_hot would make it 1.4 e-,
which leaves the total unchanged.

7.1 CDS mode
------------

In CDS mode the reset-switch term, the OTA noise on DET at reset release
and the auto-zero sample cancel, because all three are charges that stay
on the island for the whole frame. HOLD is sampled twice in the
integration state, with Ch on OUT, 92 cycles apart at NINT = 100, so its
noise is the difference of two samples, whose power is the spectrum at
HOLD weighted by 4 sin^2(pi f T) over the window T. This weighting doubles
the white part and takes out most of the flicker. The follower, read leg
and buffer count twice, and the leakage shot noise is taken over the
window. ``benches/noise.spice`` writes the spectrum at HOLD from 100 Hz to
1 GHz and ``biaxel/noise.py`` weights and integrates it. The estimate, from
.noise plus sampled kT/C like the normal one, is listed in electrons rms in
the following table, from the sign-off run of section 6, on the extracted
core.

======================================  =====  =======  ======  ======
Term                                    tt     ss_cold  ss_hot  ff_hot
======================================  =====  =======  ======  ======
OTA and sample switch at HOLD, twice    71.7   63.1     79.0    77.9
follower, read leg and buffer, twice    27.6   23.4     31.1    28.4
leakage shot noise over the window      0.4    0.5      0.9     0.9
total, root sum of squares              76.8   67.3     84.9    82.9
======================================  =====  =======  ======  ======

The project row cds_noise holds the total to 150 electrons at every corner.
Its stretch row cds_noise_stretch, at the 65 electrons of read noise in the
table of design parameters of "Structure of photosensitive elements and
readout ICs for UV focal plane arrays" (Applied Physics, 2012), is missed
at every corner. The term that sets it is the OTA's white noise at HOLD,
which falls as the square root of OUT's load in integration. Meeting
65 electrons would take about 1.5 (tt) to 1.9 (ss_hot) times that load,
for example Ch of 0.45 to 0.57 pF in place of 0.3 pF, or as much less OTA
noise power. The variant's cores, followers and buffer are the channel's,
so these rows cover the variant. Its buffer input carries three open legs
more than the channel's, about 8 fF of the 11 fF that the four legs make,
and 15 fF of estimated wire, against the 76 to 86 fF that the node carries
with the buffer's own input. These figures are from an .ac check of
``design/mux.spice`` in a throw-away deck (``doc/design_review.rst``,
section 7). That load adds no noise source of its own, and the read term
takes the buffer's noise at VOUT, which it barely moves.

8 Model
=======

``biaxel/model.py`` is a model of the channel's errors and noise. The
high-gain conversion gain at the ADC input is

    G = q / Cf x 1 / (1 + 1 / (A0 beta)) x (t_eff / T_int) x A_sh x A_sf x A_buf

where Cf is the effective feedback capacitance, A0 the OTA's large-signal
gain between the dark and the full-scale level of OUT, beta = k_az Cf /
C_island the feedback factor (k_az is the share of DET that reaches INM
through C_az), t_eff the integration time that the signal sees, T_int = NINT
cycles, and A_sh, A_sf and A_buf the gains of the snapshot, the follower and
the buffer over the signal range. The dark current is VREF over the 1e15 ohm
detector shunt plus the leakage of DET and INM, which the integrator sees
alike, because charge that leaves INM is made up through C_az and Cf. The
noise is the sum of section 7, with the integration term integrated from
1/(2 pi T_int). The buffer settles by slewing until the error equals the
slew rate times the main time constant, then with that constant down to a
knee, then with the tail's constant down to 1 mV. The knee is the overshoot
after the error first crosses zero, or 10 mV where the edge overshoots by
less than 3 mV, because the last millivolts follow a slower pole and zero
pair than the main loop.

The model bench (``python3 -m biaxel.model_bench``, the command bench
``model`` of ``signoff/biaxel.toml``) takes every parameter from block
testbenches at the corner it is given, on the extracted core:

======================  ===================================================================
Parameter               Testbench
======================  ===================================================================
Cf, C_island, k_az      .ac in high-gain integration at 100 kHz and 500 MHz
low-gain C_island       .ac of DET with OUT at AC ground at 1 MHz, both gains (section 8.1)
A0                      DC sweep of OUT against INM, read between the dark and lit levels
t_eff, A_sh, pedestal   core through one dark and one 1.2 nA frame from the timing table
A_sf, A_buf             DC sweep of HOLD through the follower, read leg and buffer
dark current            slope of OUT in the core's dark frame, times Cf
slew, time constants    1.2 V steps of HOLD read into 10 pF through the ADC switch
noise terms             .noise in integration, reset, auto-zero and read, both gains
======================  ===================================================================

It then runs the whole channel through a dark and a 1.2 nA frame at high
gain (power-up frame discarded) and compares the two gains. The same
program with ``--blocks`` is the command bench ``model_blocks``, which runs
the block testbenches alone and judges the model's own gain at tt
(model_gain), so that a fault in the bank moves a model figure without a
whole-channel frame. The parameters
and the agreement at each corner, from the model testbench of
``signoff run signoff/biaxel.toml`` (``make records`` runs the same
testbench), are listed in the following table. Every figure is from the
extracted core, with the other blocks from their schematics.

=============================  ======  =======  ======  ======
Figure                         tt      ss_cold  ss_hot  ff_hot
=============================  ======  =======  ======  ======
Cf (fF)                        10.08   9.21     10.96   9.21
Cf in low gain (fF)            201.3   185.2    217.4   185.3
C_island (fF)                  173.1   172.1    173.5   172.3
A0                             5142    4960     4932    5249
beta                           0.0564  0.0516   0.0613  0.0515
finite-gain error (%)          0.34    0.39     0.33    0.37
t_eff for 10 us (us)           9.806   9.846    9.810   9.784
A_sh                           1.0049  1.0054   1.0041  1.0058
A_sf                           0.9980  0.9979   0.9978  0.9980
A_buf                          0.9971  0.9988   0.9963  0.9955
pedestal at OUT (mV)           49.1    53.9     46.0    54.5
residual DET offset (mV)       0.00    -0.06    -0.12   0.11
node leakage (fA)              2.9     1.2      33.4    28.4
noise (e-)                     204     181      222     225
model gain (uV/e-)             15.53   17.10    14.26   16.95
transistor gain (uV/e-)        15.58   17.17    14.31   17.01
model_agreement (%)            0.34    0.37     0.33    0.34
=============================  ======  =======  ======  ======

The node leakage is the dark ramp's current less the 0.5 fA of the shunt.
Over the ramp's 7.5 us it is resolved to a few fA, so the small figures
at tt and ss_cold stand for no measurable leakage. The long_frame run of
section 16, on the core before the OTA of section 5 took its present bias,
integrated dark frames of several milliseconds and found 3.75 fA at tt and
25 fA at ff_hot, against 3.4 and 28.9 fA from the model now.
An operating point of DET alone, with INM and DET held by 1 Gohm paths,
gave 3.4 and -9.8 fA, because it misses the leakage at INM, so the model
does not use it. The model's conversion gain is 0.3 to 0.4% below
the transistors' at every corner, against the 3% of model_agreement. The
model's gain at tt, 15.53 uV/e-, is also held to the function_typ window by
the project row model_gain in the model_blocks testbench, so that the C0
fault moves a model figure out of its window (section 14).

The model's settling, taken from the slower edge of its own transistor
step, is listed in the following table with the main and tail time
constants and the knee of that edge. The project row model_settle holds it
within 10% of the step's settling at every corner.

=============================  ======  =======  ======  ======
Figure                         tt      ss_cold  ss_hot  ff_hot
=============================  ======  =======  ======  ======
slew rate (V/us)               68.5    67.8     59.2    73.3
main time constant (ns)        2.09    2.17     2.98    2.37
knee (mV)                      23.5    20.7     5.4     59.5
tail time constant (ns)        4.77    5.06     10.05   3.58
model settling (ns)            35.67   36.70    45.98   32.33
transistor step (ns)           37.88   39.12    48.42   34.99
model_settle (%)               5.8     6.2      5.0     7.6
=============================  ======  =======  ======  ======

The model reads 5 to 8% fast at every corner. The earlier estimate from
slew and one pole read 79.9 ns at ss_hot (``doc/failures.rst``).

8.1 Records
-----------

The records come from ``make records`` (outside CI), which runs the model
bench at the four corners into ``build/records`` and then
``python3 -m biaxel.records``. The low-gain noise floor uses the same terms
with the low-gain Cf and island. The low-gain island is the high-gain one
plus what the gain switch adds at DET, C1 and C2, read as DET's capacitance
with OUT at AC ground at 1 MHz in each gain, where the loop is open and C2's
switch is short. The integration spectrum is extended
below 1 kHz as flicker noise falling as 1/f, because the bench's DC paths
flatten it there.

In CDS mode the model takes the window from the baseline sample, eight
cycles after reset falls, to the signal sample, and the noise of section
7.1: the spectrum at HOLD weighted by 4 sin^2(pi f T) over the window, the
read term twice and the dark current's shot noise over the window
(``biaxel.model.cds_noise_terms``). The baseline already holds the charge
of those eight cycles less the taper, so the difference has only the rest
of OUT's span, which the last table gives for the NINT floors of the
channel (1.5 us) and the variant (2.1 us) and for the normal integration
times. The generated tables follow.

.. include:: records.rst

``doc/plots/model_linearity.png`` shows SHO less its least-squares line over
the fine steps, and ``doc/plots/model_dynamic_range.png`` the dynamic range
against integration time at both gains.

9 Sequencer
===========

``rtl/sequencer.sv`` takes a CHANNELS parameter of 1 (the channel) or 4 (the
variant of section 15), which sets the number of read strobes and the reads
of the reset phase. ADC_CHANNEL[1:0] stays 0 with one channel. Each variant
verifies its own sequencer three ways, as command benches of its
configuration that no analog corner bears on, judged at tt.

``sequencer_bench`` (``tb/sequencer_bench.sh``, with the argument 4 for the
variant) builds ``tb/sequencer_tb.sv`` with that CHANNELS and runs it in
Verilator. Its checker holds the expected level of every output after every
clock edge, written from the timing tables of sections 4, 4.1, 15.2 and its
CDS table, and compares all outputs 20 ns after each edge. Monitors check
that ADC_CHANNEL and ADC_BASELINE hold from 50 ns before each ADC_SAMPLE
rise to 50 ns after its fall, that ADC_BASELINE is high at the fall of
every baseline conversion and low at every signal conversion, that only the
leg of the named channel is closed when ADC_SAMPLE falls, and with four
channels that no two legs are closed together and that leg 3 stays closed
through park and RSTN. Each frame's GAIN, CDS and NINT change inside the
frame before it, and CDS is also switched during an integration, a
baseline read, a signal read and a reset phase, taking effect in the next
frame. NINT runs through 0 to 6, 10, 100 and 65535 in normal mode, 0 to 22
and 65535 in CDS mode, and 160 frames of fixed-seed random values that mix
the modes and gains. RUN falls during integration, during each read and
each baseline read and during a reset phase and rises again from park, and
RSTN is asserted during integration, during each read and during each
baseline read. The bench also checks that exactly one bit of the Gray
counter moves on every integration cycle, and counts a run with fewer than
3,000,000 checks (one channel) or 4,200,000 (four) as a failure. It printed
failures = 0 over 3,215,758 checks with one channel (118 CDS frames, 117
baseline and 221 signal conversions) and over 4,394,340 with four (133 CDS
frames, 522 baseline and 972 signal conversions).

``sequencer_reset`` (``tb/sequencer_reset.sh``) runs the RTL in Icarus and
counts outputs that are X or Z at every clock edge after reset is first
asserted, through CDS frames at the NINT floor and an RSTN pulse during a
baseline read. It printed unknown_outputs = 0 over 1,443 edges with one
channel and 1,457 with four.

``sequencer_flow`` (``flow/run.sh``) runs the stock OpenROAD flow with
``flow/config.mk`` and ``flow/constraint.sdc`` at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners, a 100 ns clock and a 5% derate,
then times the routed design in OpenSTA with its extracted parasitics at
both corners (``flow/slack.tcl``), and counts the pins over Liberty's slew,
capacitance and fanout limits. Yosys reads the RTL through its slang front
end, with CHANNELS passed as a top-level parameter. The results are listed
in the following table, from ``signoff sim`` of each configuration's
sequencer_flow.

=======================  ============  ==========  ==========  ==========  ==========
Figure                   Limit         channel     channel     variant     variant
                                       slow        fast        slow        fast
=======================  ============  ==========  ==========  ==========  ==========
setup slack (ns)         at least 0    28.89       29.44       28.49       29.29
hold slack (ns)          at least 0    0.34        0.11        0.35        0.10
route violations         0             0                       0
design-rule violators    0             0                       0
=======================  ============  ==========  ==========  ==========  ==========

The least setup path is the release of RSTN against the recovery check of a
falling-edge register, half a period away, with 20 ns of input delay. The
channel's sequencer has 57 flip-flops and the variant's 66. Both flows
place clock buffers every 50 um instead of 100 um, because the root buffer
would otherwise drive more than Liberty's fanout limit of 8
(``doc/failures.rst``). The flow's ``make lvs`` fails as
installed, so it is not run.

10 Special cases
================

Four whole-channel testbenches run the cases outside a normal frame
sequence, each with the sequencer in the loop and the core extracted. The
first three run in CI at every corner with project rows. Their readings
are written with ten significant digits, so that figures of a few
thousandths of a percent are resolved. Their results from ``signoff run
signoff/biaxel.toml`` are listed in the following table.

===================  =============  ======  =======  ======  ======  ==============
Row                  Limit          tt      ss_cold  ss_hot  ff_hot  Bench
===================  =============  ======  =======  ======  ======  ==============
overload_recovery    at most 2 mV   0.104   0.020    0.096   0.797   overload
nint_change          at most 1 %    0.0003  0.0008   0.0003  0.0001  nint
nint_clip            at most 1 mV   0.0010  0.0009   0.0031  0.0040  nint
powerup_order        at most 1 %    0.0124  0.0216   0.0037  0.0065  powerup
===================  =============  ======  =======  ======  ======  ==============

``overload`` integrates 10 nA at high gain for one frame, about eight times
full scale, so OUT and SHO reach the supply (3.3 V at tt). The two dark
frames that follow read within overload_recovery of the dark frame before
it, because auto-zero and reset start every frame afresh.

``nint`` lowers NINT from 100 to 50 during an integration at 0.6 nA. That
frame still integrates 100 cycles (nint_change) and the next one 50. The
next frame's signal is 1.8 to 2.7% above half of the first one's, because
both lose the same 174 to 262 ns to the reset taper. NINT of 0 and 1 read
exactly as NINT of 2 (nint_clip). A frame at NINT of 2 collects only 4 to
21 ns of effective integration, 90 to 98% less than two hundredths of a
100-cycle frame, because the tapered reset switch still conducts for most
of its two cycles. The effective integration time is therefore NINT times
100 ns less 0.17 to 0.26 us (1.7 to 2.6 cycles), which the model takes as
t_eff, so readings of short frames must have that offset taken out, and a
frame of NINT = 2 carries almost no signal. This is recorded in
``doc/failures.rst``.

``powerup`` raises VDD first and VDDD 1 us later (order 0), and the reverse
(order 1), then releases RSTN and runs dark and lit frames at 0.6 nA. The
first lit frame reads within powerup_order of a later one in both orders,
and the ADC input stays below 5 uV through the first reset phase, because
ADC_SAMPLE does not pulse for it.

The read leg is open from cycle 2.5 of one reset phase until cycle 1 of the
next, and the buffer's input node (HELD) then has no DC path. After a park
or a long frame it rests where the leakage of the leg's junctions balances.
The PMOS junction to its well at VDD leaks more than the NMOS junction to
the substrate (85 against 35 fA at ss_hot), so HELD rises until the open
PMOS carries the difference back to SHO, and it rests 0.14 V below VDD at
ss_hot and 0.20 V below VDD at ff_hot. The first read after a park is
therefore a step down, and it is largest to a dark SHO. ``buffer_step``
finds the resting level from an operating point with the supplies up and
the leg open, and then closes the leg onto a full-scale and a dark SHO. Its
figures, from ``signoff sim signoff/biaxel.toml buffer_step`` at each corner
with the buffer and leg from their schematics, are listed in the following
table. They are reported and not judged by a row.

==================================  ======  =======  ======  ======
Figure                              tt      ss_cold  ss_hot  ff_hot
==================================  ======  =======  ======  ======
HELD at rest, SHO dark (V)          1.623   1.320    2.860   3.398
first read to full scale (ns)       28.9    32.6     37.1    35.2
first read to dark (ns)             28.5    23.2     55.5    48.6
==================================  ======  =======  ======  ======

Every first read settles to 1 mV within the 60 ns of a read, with 4.5 ns to
spare at ss_hot. At 27 C and below the leakage is too small to lift HELD far
from SHO. The operating point with a node floating on femtoamps fails at
ngspice's default gmin of 1e-12 S and falls back to a transient one, so the
testbench sets gmin to 1e-17 S for these runs. The PSP devices ignore gmin,
and long transients from 0.5 V and from VDD end within 0.1 mV of the same
levels at ss_hot and ff_hot. In the four-channel variant the last leg stays
closed until the next reset phase, so its HELD never floats.

``long_frame`` integrates a dark and a lit frame of 6.5 ms (NINT = 65535)
and is run outside CI by ``make long``, because it takes hours of one core
at each corner. Its results are given in section 16.

11 Layout
=========

ctia_core is drawn by ``layout/ctia_core.py`` (``make layout`` writes
``build/gds/ctia_core.gds``). It is about 174 by 83 um (14,280 um2). The OTA
sits on the left with its input pair interdigitated on one diffusion (dummy,
P P M M M M P P, dummy) in a well of its own on TAIL, and its NMOS mirror
interdigitated in two rows with end dummies, inside a ptap ring. C_az lies
between the OTA and the bank, below the switch block, so INM runs from the
pair's gates to its top plate in a few microns. The switch block holds the
T-switches, the clamp and the gain switches in their own ptap ring, with the
taper driver and its 75 fF cmim above a VSS line. C2 lies above the bank,
2.3 um clear of its OUT plates. Y reaches C2's top plate on Metal4 from the
switch block, and C2's bottom plate meets the VREF line below the VDD rail.
The bank is a 10 by 7 array of units at a 3.3 um pitch, with C0's halves at
the two ends of the middle row, C1's 38 units between them and a ring of
dummies, and DET leaving through the ring. Every unit is centred under a
TopMetal1 plate of 1.65 um. C_rl, Ch, S_rl, S_sh and the follower sit on the
right. Strobes rise on Metal3 to the top edge, under a Metal4 VDD rail, and
a Metal4 VSS rail runs along the bottom edge.

The extracted wiring capacitance of the nets that matter, against the
estimates that the schematic carried before the core was drawn, is listed in
the following table. Each figure is the sum of every wiring capacitance on
the net in ``build/extracted/ctia_core.spice`` from
``signoff extract signoff/ctia_core.toml``.

=======  ==========  ==========  ===========================================
Net      Estimate    Extracted   Note
=======  ==========  ==========  ===========================================
DET      13 fF       30.9 fF     2.6 fF of it is to INM across C_az's edge
INM      8 fF        13.2 fF
OUT      33 fF       61.0 fF     includes 28.7 fF to X in the bank
Y        none        7.3 fF      1.0 fF of it is to OUT, in Cf in low gain
HOLD     5 fF        17.8 fF     6.5 fF of it is to SHO, which the follower bootstraps
=======  ==========  ==========  ===========================================

Coupling from DET or INM to OUT adds to Cf. The extraction gives 0.66 fF
from DET to OUT, most of it the fringe of the C0 units themselves, and
0.043 fF from INM to OUT, so 0.70 fF is added against a budget of 1 fF. Y's
0.98 fF to OUT adds to Cf in low gain only, where Cf is 200 fF.
``doc/plots/ctia_core_layout.png``, made by ``layout/ctia_core_plot.py``
(``make plots``), shows the drawn core.

11.1 Feedback bank
------------------

The units are drawn smaller than the capacitors that the gains need,
because the extraction adds to both. C0's two halves are 1.71 um squares,
so that the DET and INM coupling brings C0 to 10 fF. C1's 38 units, and the
dummies, are 1.63 um squares, because X's TopMetal1 runs over OUT's Metal5
add 28.7 fF to C1, and Y's wiring adds 1.0 fF in low gain. The common
centroid and the dummy ring are unchanged. A
first draw with 5 fF units for both gave 10.71 fF and a gain ratio of 21.4
at tt (``doc/failures.rst``).

The drawn values are those of the kit's cap_cmim model at the corner's MIM
setting, from an .ac of the single units. The effective C0 is the Cf that
the noise testbench reads, and the effective C0 plus C1 is the same .ac
reading in low-gain integration in the model testbench, so the effective
C1 is their difference. Every effective figure is from the extracted core
in ``signoff run signoff/biaxel.toml``. They are listed in the following
table, in fF.

=================  ======  =======  ======  ======
Capacitor          tt      ss_cold  ss_hot  ff_hot
=================  ======  =======  ======  ======
C0 drawn           9.32    8.44     10.20   8.44
C0 effective       10.08   9.21     10.96   9.21
C1 drawn           161.4   146.2    176.5   146.2
C1 effective       191.2   176.0    206.4   176.1
gain ratio         19.95   20.14    19.93   20.22
=================  ======  =======  ======  ======

The gain ratio is function_typ over low_gain from the channel testbench, so
it also holds the small differences of loop gain and integration time
between the two gains. At the bcs corners (ss_cold and ff_hot) the
effective C0 is 0.21 fF above the floor of feedback_cap.

12 Crossings
============

Before the corners count as closed, the shortest testbenches of each block
ran at the crossings that the locked corners leave out, with ``make
crossings`` (outside CI). The crossings are defined in
``signoff/crossings/crossings.toml``, and every figure below comes from that
run on the bank of section 11.1, with the core extracted and the other
blocks from their schematics.
The results are listed in the following table.

The crossings are ss_cold_3v6 (ss, -40 C, 3.6 V, VDDD 1.08 V), ff_hot_3v0
(ff, 85 C, 3.0 V), ff_cold_3v6 (ff, -40 C, 3.6 V), ss_hot_bcs (ss, 85 C,
3.0 V, bcs passives), tt_bcs and tt_wcs (tt with bcs or wcs passives). The
level-shifter row runs at VDD 3.0 and 3.6 V at every crossing, and the worse
is given.

==================  ================  ===========  ==========  ===========  ==========  ======  ======
Row                 Limit             ss_cold_3v6  ff_hot_3v0  ff_cold_3v6  ss_hot_bcs  tt_bcs  tt_wcs
==================  ================  ===========  ==========  ===========  ==========  ======  ======
ctia_stability      at least 60 deg   68.3         69.8        67.3         70.8        69.3    71.8
detector_settle     at most 1.0 us    0.44         0.47        0.44         0.47        0.45    0.45
buffer_settle       at most 60 ns     34.7         39.5        31.0         44.6        38.1    43.9
first read (ns)     reported          30.6         44.1        28.7         49.5        35.8    40.2
buffer_stability    at least 60 deg   66.3         67.5        66.6         68.9        68.2    76.2
lvlshift_delay      at most 10 ns     1.70         1.46        1.05         2.30        1.51    1.51
bias_current        9.5 to 10.5 uA    10.04        10.06       10.07        10.05       10.06   10.04
bias_compliance     9.5 to 10.5 uA    9.98         9.96        9.98         9.95        9.96    9.97
==================  ================  ===========  ==========  ===========  ==========  ======  ======

The block testbenches were run by ``signoff sim
signoff/crossings/crossings.toml ctia_loop reset buffer_loop buffer_step
lvlshift bias --corner CROSSINGS``. The ctia_loop and reset rows are from a
rerun of those two testbenches on the core with C2. The other block
testbenches hold no part of the core. The channel testbench ran at the two slow
crossings, where the top of SHO's range binds, with ``signoff sim
signoff/crossings/crossings.toml channel --corner ss_cold_3v6,ss_hot_bcs``
on the core with C2. Its results are listed in the following table.

==================  ================  ===========  ==========
Row                 Limit             ss_cold_3v6  ss_hot_bcs
==================  ================  ===========  ==========
inl                 at most 1 %       0.023        0.029
function            at most 2 %       0.073        0.240
function_typ        12.8 to 17.6      17.08        17.07
low_gain            0.58 to 0.98      0.852        0.844
gain_change         at most 2 %       0.18         0.23
==================  ================  ===========  ==========

The 1.2 nA level at the ADC input reaches 2.69 V at ss_cold_3v6 and 2.57 V
at ss_hot_bcs, and SHO stays inside the follower's range, so the top of the
signal range holds at both slow crossings. At the locked ss_cold corner
(3.0 V, MIM at bcs) SHO carries 1.29 V of signal from 1.41 to 2.69 V,
0.19 V below the follower's limit of 2.88 V. function_typ is judged at tt
alone and is given for information. The first read is the slower of the
first reads of section 10 (reported, not a row).

No block stopped working and no row was missed at a crossing. The least
integrator margin, 67.3 degrees at ff_cold_3v6, is that of low gain with
neither Ch nor C_rl, whose unity-gain frequency is highest with fast
transistors at -40 C.

13 Plots
========

The plots are made by scripts committed beside them. They are listed in the
following table.

===========================  ==================================================  ================
Plot                         Content                                             Made by
===========================  ==================================================  ================
``channel_transfer.png``     ADC input against photocurrent at the four corners  ``make plots``
``channel_timing.png``       strobes, OUT, SHO and the ADC input over one frame  ``make plots``
``model_linearity.png``      the model's fine-step residual at SHO               ``make records``
``model_dynamic_range.png``  the model's dynamic range against integration time  ``make records``
``ctia_core_layout.png``     the drawn core                                      ``make plots``
``quad_reads.png``           the variant's four reads of one frame               ``make plots``
===========================  ==================================================  ================

``make plots`` runs ``layout/ctia_core_plot.py`` and ``python3 -m
biaxel.plots`` on the channel run folders of the last sign-off run
(``build/signoff/biaxel/spec/channel/CORNER``) and on the quad run folder
at tt (``build/signoff/quad/spec/quad/tt``).

14 Verification
===============

CI runs ``.ci/run``, which builds the sequencer's two co-simulation
libraries and the layout (``make build``), runs the pytest tests of the
measurements and the model, and then ``signoff run`` on the three
configurations in ``signoff/`` side by side (``make signoff``), the
variant's first because its quad and quad_cds testbenches are the longest
runs. The cores are shared out: half to the variant, half and one more to
the channel, and one to the drawn core (section 14.6). Each ended in SIGNOFF
PASS: every row of sections 6, 6.1, 7.1, 9, 10 and 15 met, and every planted
fault caught. A run of ``.ci/run`` in a fresh clone with an empty HOME, on
430cc0d, took 28 min 53 s on 8 cores and 199.8 CPU minutes (user and system
time as ``time`` printed them), against the specification's 30 minutes. The
variant's rows took 25 min 55 s and its faults 2 min 32 s, and the channel's
rows 24 min 30 s and faults 2 min 31 s. The fresh-clone CI on eff7a51, in
which one powerup run stopped at node IREF (``doc/failures.rst`` 10.4), took
28 min 58 s and 197.5 CPU minutes, and the fresh-clone CIs on 4a5335a,
c4c5f7e and df23e08, whose figures equal those of 430cc0d, took 29 min 22 s,
30 min 38 s and 30 min 48 s, and 198.2, 212.2 and 218.0 CPU minutes. Nearly
the same testbenches took 30 min 56 s and 209.9 CPU minutes in the
fresh-clone CI on e02afc3 and 32 min 24 s on d2eb112, and 56 min 56 s and
393.5 CPU minutes on 5792aa7, on a slower machine. The fresh-clone CI on
8c640a8, before the change of section 6, took 23 min 48 s and 159.7 CPU
minutes. The 30 minutes are therefore not shown met with margin
(``signoff/pending`` lists it). Before the CDS mode, the fresh-clone CI on
8cb060c took 20 min 37 s and 141.8 CPU minutes. Before the variant, the
channel's CI on 62ea096 took 15 min 17 s and 96.4 CPU minutes. The same
sign-off on 6cfd92d, before the changes of section 14.1, took 35 min 15 s on
5 cores, and an earlier fresh-clone CI of 6cfd92d took 49 min 25 s on 8
cores.

The sign-off's own table labels every row of ``signoff/biaxel.toml`` "met
on the schematic", although ctia_core is simulated from its extraction in
every testbench that contains it: each run's ``cells.spice`` under
``build/signoff/biaxel/spec/BENCH/CORNER/`` holds the extracted subcircuit,
which the sign-off writes under ``build/signoff/biaxel/cells/ctia_core/``,
and the run's last line names only the other cells (lvlshift, bias_master,
bias_output, read_leg, buffer_ota and the kit's logic buffers) as
schematics.

14.1 Simulation time
--------------------

The cost of the sign-off was measured before anything was changed. The
channel testbench at tt was run with ngspice's accounting (``rusage all``
after the transient) in the deck that ``signoff sim signoff/biaxel.toml
channel --corner tt`` writes, once as signed off and once with
``--schematic``. In two more variants the co-simulated sequencer and its
bridges were replaced by PWL sources that repeat the strobe edges of a run
of the sequencer alone, and in a third the clock source was also held low.
The remaining variants add to the signed-off deck the settings that their
rows name (``set xtrtol=7`` before the transient, clock edges of 5 ns, and
``option reltol=1e-3``). The variant decks were copies made for
this measurement and are not kept in the project. Five to six runs shared
the 8 cores. The results are listed in the following table,
where the time a point is the CPU time over accepted and rejected points.

=======================================  ========  ========  ==========  =====  ===========
Variant of the channel testbench at tt   accepted  rejected  iterations  CPU s  ms a point
=======================================  ========  ========  ==========  =====  ===========
as signed off (extracted, co-simulated)  98,226    17,440    286,017     436    3.77
schematic core, co-simulated             98,599    17,662    288,267     311    2.68
extracted, strobes from PWL sources      63,516    11,984    178,014     271    3.59
schematic core, PWL sources              64,046    12,114    180,238     191    2.51
extracted, PWL, clock held low           25,238    4,914     87,332      131    4.35
co-simulated, trtol restored to 7        63,443    12,018    198,653     296    3.93
as above, clock edges of 5 ns            63,919    9,650     189,561     296    4.03
as above with reltol 1e-3                45,759    3,900     127,905     221    4.45
=======================================  ========  ========  ==========  =====  ===========

Three causes were found. Every whole-channel log holds the line "Reducing
trtol to 1 for xspice 'A' devices": any XSPICE device lowers ngspice's
truncation-error factor from 7 to 1 for the whole circuit, which took 1.55
times the time points. The clock's four corners a cycle are breakpoints,
after each of which ngspice restarts at a tenth of its previous step, so
the clock alone made 60% of the time points once trtol was restored (63,516
against 25,238 with the clock held low). The extracted core, whose fingers
and dummies are separate devices (2,309 against 1,690 equations), costs 1.4
times the schematic core for each point, and device evaluation takes 84% of
the CPU time. The co-simulation itself costs 9%, and its 10 ps bridge delays
add no time points. Longer clock edges changed nothing, and a minimum
breakpoint spacing of 2 ns gave the same points.

The channel, nint and powerup testbenches and the model's frame pair
therefore set ``xtrtol`` to 7 and reltol to 1e-3 before their transient.
The nint testbench and the model's frame pair have since gone back to the
configuration's reltol of 1e-4, because the solver stopped at node IREF
with 1e-3, and the powerup testbench to ngspice's trtol of 1, because it
stopped there with 7 (``doc/failures.rst`` 10.4).
The clock's edges are the testbenches' stimulus, and the extracted core is
what the rows are judged on, so both are kept. On the overload testbench
either setting moved overload_recovery at ff_hot from 0.80 mV to 1.6 or
2.0 mV, and both together to 5.8 mV, against a tenth of its 1.2 mV margin,
while a tighter reltol of 1e-5 read 0.62 mV. That testbench therefore keeps
trtol of 1 and reltol of 1e-4 (``doc/failures.rst``). The
figures that the settings touch, from the sign-off run before them and the
one after, are listed in the following table, with a tenth of each row's
margin before the change.

===================  =======  ===============  ===============  ===============  ===============
Row                  Margin   tt               ss_cold          ss_hot           ff_hot
                     / 10     before, after    before, after    before, after    before, after
===================  =======  ===============  ===============  ===============  ===============
inl (%)              0.098    0.020, 0.018     0.022, 0.025     0.017, 0.017     0.019, 0.025
function (%)         0.178    0.099, 0.092     0.101, 0.119     0.224, 0.217     0.190, 0.179
function_typ         0.184    14.639, 14.640
supply_current (mA)  0.018    1.5175, 1.5175
low_gain             0.0047   0.6847, 0.6844   0.7497, 0.7495   0.6275, 0.6274   0.7391, 0.7391
gain_change (%)      0.173    0.229, 0.222     0.237, 0.218     0.269, 0.232     0.232, 0.227
model_agreement (%)  0.260    0.347, 0.356     0.395, 0.357     0.316, 0.309     0.368, 0.353
nint_change (%)      0.100    0.000, 0.005     0.000, 0.036     0.000, 0.006     0.000, 0.003
nint_clip (mV)       0.099    0.00, 0.01       0.00, 0.00       0.00, 0.01       0.01, 0.02
powerup_order (%)    0.098    0.018, 0.029     0.007, 0.041     0.006, 0.010     0.007, 0.003
===================  =======  ===============  ===============  ===============  ===============

The margin column is the least over the corners. Every figure moved by less
than a tenth of its margin. The powerup figure is the worse of the two
supply orders.

The CPU time of every testbench at every corner, and of every fault, was
recorded while the sign-off ran, by ``python3 -m biaxel.cpu_time watch`` on
the clone and on the faults' copies under /var/tmp, and summed by ``python3
-m biaxel.cpu_time table`` (``make cost`` does both around ``make test``).
The watch reads each process's CPU time once a second, so processes shorter
than that are missed. The run before the changes was ``make build`` and
``signoff run`` of both configurations on 6cfd92d in a fresh clone with
5 cores (``-j 5``) and 2 to 3 measurement runs beside it. The run after was
``.ci/run`` on 41f0f74 in a fresh clone with 8 cores and nothing beside it.
The CPU minutes, before and after, are listed in the following table. The
other testbenches are noise, ctia_loop in both configurations, bias,
buffer_loop and sequencer_bench.

================================  ============  ============  ============  ============  ============
Testbench or fault                tt            ss_cold       ss_hot        ff_hot        all
================================  ============  ============  ============  ============  ============
channel                           8.0, 3.8      8.5, 3.7      7.9, 3.6      8.0, 3.7      32.5, 14.8
model                             5.5, 3.8      5.8, 4.1      5.4, 3.7      5.4, 3.7      22.0, 15.3
powerup (both orders)             5.1, 2.8      5.9, 2.7      5.6, 2.6      5.1, 2.7      21.7, 10.9
nint                              3.9, 1.7      3.8, 1.8      3.7, 1.8      3.5, 1.8      15.0, 7.0
overload                          3.0, 2.7      2.9, 2.7      2.8, 2.5      2.7, 2.5      11.4, 10.4
autozero (30 samples)             13.1, 11.3                                              13.1, 11.3
buffer_step                       1.1, 1.1      1.1, 1.1      1.1, 1.1      1.0, 1.1      4.2, 4.4
reset                             0.8, 0.7      0.7, 0.8      0.7, 0.7      0.7, 0.7      2.9, 2.9
model_blocks                      -, 2.5                                                  -, 2.5
lvlshift (both supplies)          0.5, 0.5      0.6, 0.6      0.5, 0.5      0.6, 0.6      2.3, 2.2
sequencer_flow                    2.3, 2.2                                                2.3, 2.2
the other testbenches             0.5, 0.4      0.4, 0.4      0.4, 0.3      0.3, 0.3      1.6, 1.4
fault C0 on the transistors       7.3, 0.1      -, 0.1        -, 0.1        -, 0.1        7.3, 0.5
fault C0 on the model             4.6, 2.4                                                4.6, 2.4
other faults                                                                              0.1, 0.1
builds, DRC, LVS, extraction                                                              0.6, 0.8
total                                                                                     141.8, 89.2
================================  ============  ============  ============  ============  ============

Before the changes the C0 faults reran the channel testbench and the whole
model testbench at tt, and now they rerun the noise testbench at every
corner and model_blocks at tt. The frame pair now takes 1.3 minutes of each
model run against 2.9 before, and the block testbenches 2.5 minutes. The
89 CPU minutes would take about 45 minutes of wall time on 2 cores, and the
8-core run leaves about 15 of the specification's 30 minutes for the next
testbenches.

14.2 Planted faults
-------------------

Five planted faults of the channel are patches in ``tests/faults/``, each
applied by the sign-off to a copy of the project. The variant's two are in
section 15.6. Each patch's first lines say that it is
a deliberate test bug. They are listed in the following table, with what
the sign-off reported for each.

==================================  ===============================================  ==============================================
Fault                               Slip                                             Caught by
==================================  ===============================================  ==============================================
c0_double.patch                     C0's halves drawn at twice their size (2.44 um)  feedback_cap 17.89 to 21.47 fF (9.0 to 12.0)
                                    in ``fb_bank.spice`` and ``ctia_core.py`` alike  and the model's model_gain 7.96 uV/e- at tt
                                                                                     (12.8 to 17.6)
buffer_nulling_short.patch          Cc wired to STAGE1 in ``buffer_ota.spice``, so   buffer_stability, 45.1 to 52.4 deg
                                    Rz is shorted
layout_pair_gate.patch              INM's gate strap also contacts an INP finger     LVS of ``signoff/ctia_core.toml``, VREFA and
                                                                                     INM shorted
sequencer_autozero_late.patch       autozero falls at cycle 17 instead of 16         logic_bench, 448 failed checks
sequencer_cds_baseline_short.patch  ADC_BASELINE falls at c = 9.5, while the         logic_bench, 469 failed checks
                                    baseline conversion is still being sampled
==================================  ===============================================  ==============================================

The C0 fault is rebuilt with ``make build``, so the copy's core is drawn and
extracted again with the doubled C0. It runs twice, both times on short
testbenches: as c0_double_core against feedback_cap, the effective Cf that
the noise testbench reads on the extracted core at every corner, and as
c0_double_model against model_gain, the model's gain from its block
testbenches alone (model_blocks), which shows that the model's predicted
gain moves with the transistors'.

14.3 Leaf cells
---------------

The buffer and the bias block were split into the leaf cells of section 5,
which ``design/channel.spice`` and every testbench compose, and the split
was judged before the bank of section 11.1 was redrawn. ``signoff run
signoff/biaxel.toml`` ran in clones of the commit before the split and of
the split (bc9a6b1), on the same machine. Every figure that both runs gave
moved by less than a tenth of its row's margin. The buffer, loop, noise,
level-shifter, bias, logic, overload, nint and powerup figures, and the
channel's at ss_cold, ss_hot and ff_hot, were equal to the printed digits,
except powerup_order at ss_hot in VDD-first order (0.0100 to 0.0040%).
detector_settle moved by at most 1.5 ns, the bias error's 3-sigma bounds
by at most 1.2 uV, and model_agreement by at most 0.006% at ss_cold, ss_hot
and ff_hot.

At tt the split's channel testbench and the model's frame pair stopped at
0.515 us during power-up (``doc/failures.rst``), so that run gave no tt
figures for them. Both netlists were then run at tt with vntol of 1e-7
added to the channel and frame-pair decks, with ``signoff sim
signoff/biaxel.toml channel model --corner tt``, and gave equal channel
figures (inl 0.0183%, function 0.0928%, function_typ 14.640 uV/e-,
supply_current 1.5175 mA, low_gain 0.6844 uV/e-, gain_change 0.222%) and
model_agreement of 0.355 and 0.366%.

14.4 CPU time with the variant
------------------------------

The CPU time of the fresh-clone CI on 8cb060c was recorded by ``python3 -m
biaxel.cpu_time watch`` on the clone and on the faults' copies under
/var/tmp, with nothing else running, and summed by ``python3 -m
biaxel.cpu_time table``. The three configurations shared the 8 cores. The
CPU minutes of each testbench and fault are listed in the following table.
The other testbenches are ctia_loop in both configurations, noise, bias,
buffer_loop and the sequencer benches, and the other faults are the layout,
nulling and logic faults.

==================================  ======  =======  ======  ======  ======
Configuration, testbench            tt      ss_cold  ss_hot  ff_hot  all
==================================  ======  =======  ======  ======  ======
quad, quad                          9.4     9.5      9.3     9.4     37.5
quad, mux_step                      1.2     1.5      1.2     1.3     5.2
quad, sequencer_flow                2.4                              2.4
biaxel, channel                     3.9     3.9      3.9     3.8     15.6
biaxel, model                       3.5     3.8      3.6     3.6     14.5
biaxel, autozero (30 samples)       12.2                             12.2
biaxel, powerup (both orders)       2.9     3.0      3.0     2.9     11.8
biaxel, overload                    2.6     2.6      2.6     2.6     10.5
biaxel, nint                        1.8     1.8      1.8     1.7     7.0
biaxel, buffer_step                 1.2     1.2      1.2     1.2     4.8
biaxel, reset                       0.7     0.7      0.7     0.7     2.7
biaxel, sequencer_flow              2.4                              2.4
biaxel, model_blocks                2.3                              2.3
biaxel, lvlshift (both supplies)    0.5     0.5      0.5     0.4     1.8
the other testbenches                                                1.7
fault mux_leg_complement            1.1     1.3      1.1     1.1     4.7
fault c0_double_model               2.2                              2.2
fault c0_double_core                0.1     0.1      0.1     0.1     0.5
the other faults                                                     0.4
builds, DRC, LVS, extraction                                         1.5
total                                                                141.8
==================================  ======  =======  ======  ======  ======

The variant's configuration took 50.2 CPU minutes, of which the quad
testbench took 37.5. The rest, builds included, took 91.6 minutes, against
96.4 in the CI before the variant.

14.5 Power-up under both time-step settings
-------------------------------------------

The testbenches of the whole channel and the variant take IREF from
``benches/iref_source.spice``, a reference of real compliance with the 1 pF
of a pin, except the powerup testbench, whose reference is ramped with VDD
(``doc/failures.rst`` 10.4). ``make startup`` (outside CI) ramps VDD and
VDDD over 1 us and runs each variant into the first frame's reset phase, at
the four corners, once with the configuration's own time-step control (gear,
reltol 1e-4) and once with the testbenches' settings added (xtrtol 7, reltol
1e-3). Under the configuration's own control all eight runs reached 4.2 us,
with the reset strobe rising at 3.70 us (cycle 16.5 of the first frame) as
the timing table gives. Under the testbenches' settings seven did, and the
variant at ss_cold stopped at 0.68 us with "Timestep too small" at node IREF
(``doc/failures.rst`` 10.4). The quad and quad_cds testbenches, which use
the same settings, ran through at ss_cold in CI. The levels at 4.2 us under
the configuration's own control are listed in the following table, printed
by ``signoff sim signoff/startup/startup.toml startup`` and ``signoff sim
signoff/startup/quad_startup.toml quad_startup`` (``make startup``) with the
cores extracted (channel 0 of the variant), on the core with C2. The seven
runs under the testbenches' settings agree with them to within 0.5 mV.

==============================  ======  =======  ======  ======
Figure                          tt      ss_cold  ss_hot  ff_hot
==============================  ======  =======  ======  ======
IREF (V), both variants         1.278   1.352    1.359   1.207
DET less VREF (mV), channel     -0.9    -1.5     -1.3    -0.4
OUT (V), channel                0.501   0.505    0.502   0.500
SHO (V), channel                1.243   1.362    1.234   1.127
supply current (mA), channel    1.53    1.49     1.54    1.57
supply current (mA), variant    1.89    1.83     1.93    1.95
==============================  ======  =======  ======  ======

DET is 0.4 to 1.5 mV below VREF at 4.2 us because that is 0.15 us after
the first reset release, and DET settles to 1 mV in about 0.45 us
(detector_settle, section 6).

14.6 Cost of the CDS mode
-------------------------

The CDS frames of the channel run in the channel testbench after its
normal frames, because a testbench of their own would repeat the power-up
and a discarded frame, and the channel testbench then still takes less than
the variant's. The variant's CDS frames and its over-range frames run in a
testbench of their own, quad_cds, so that the longest run of CI does not
grow, and the two variant testbenches start first.

The first fresh-clone CI with the CDS mode, with every configuration on
every core, took 32 min 20 s and 239.3 CPU minutes. Three configurations on
8 cores then ran up to 24 ngspice runs at once, and each took about a fifth
more CPU time than beside a few others (the variant testbench 11.2 minutes
at tt against 9.4). Three changes followed, and nothing was eased:

- the configurations now share the cores out (4, 5 and 1 on 8 cores, in
  ``make signoff``), so that about 8 runs are busy at once;
- the autozero testbench limits its step to 5 ns instead of the 0.5 ns
  that its transient's step gave by default. Over its 30 samples at tt
  bias_error moved from -0.352 and -0.018 mV (mean less and plus three
  sigma) to -0.349 and -0.022 mV, against a tenth of its margin of
  0.165 mV, and bias_error_raw did not move;
- the discarded first frame of the variant testbench and of the model's
  frame pair runs at NINT = 2, as in the powerup and nint testbenches.
  The dark frame then follows power-up 9.8 us sooner, and at tt crosstalk
  moved from 0.34 to 0.19 mV, quad_function from 0.090 to 0.096% and
  quad_inl from 0.021 to 0.023%, and model_agreement read 0.37%.

The CPU minutes of each testbench and fault in the fresh-clone CI on
5792aa7 are listed in the following table, recorded as in section 14.1.
The other testbenches are ctia_loop in both configurations, noise, bias,
buffer_loop and the sequencer benches, and the other faults are the layout,
nulling, C0 core and logic faults.

==================================  ======  =======  ======  ======  ======
Configuration, testbench            tt      ss_cold  ss_hot  ff_hot  all
==================================  ======  =======  ======  ======  ======
quad, quad_cds                      22.4    22.9     22.3    22.7    90.4
quad, quad                          15.4    15.4     15.4    15.4    61.6
biaxel, channel                     14.3    14.4     14.3    14.2    57.2
biaxel, powerup (both orders)       7.7     7.4      7.2     6.5     28.7
biaxel, model                       6.9     7.4      6.7     6.8     27.8
biaxel, nint                        6.8     6.9      6.8     6.7     27.2
biaxel, overload                    6.2     6.6      6.1     6.2     25.1
fault mux_leg_complement            2.3     2.6      2.3     2.4     9.6
quad, mux_step                      2.2     2.6      2.2     2.3     9.3
biaxel, buffer_step                 1.8     2.0      2.0     2.1     7.9
biaxel, reset                       1.8     2.1      2.0     1.7     7.6
biaxel, autozero (30 samples)       7.3                              7.3
biaxel, model_blocks                5.7                              5.7
quad, sequencer_flow                5.2                              5.2
fault c0_double_model               4.8                              4.8
biaxel, sequencer_flow              4.6                              4.6
biaxel, lvlshift (both supplies)    0.9     1.0      0.9     0.9     3.7
the other testbenches                                                3.4
the other faults                                                     2.8
builds, DRC, LVS, extraction                                         3.8
total                                                                393.5
==================================  ======  =======  ======  ======  ======

On 2 cores of the same machine the sum would take about 200 minutes of
wall time, past the 120 minutes that CI may take there. The 199.8 CPU
minutes of the fresh-clone CI on 430cc0d (section 14) would take at least
100 minutes on 2 cores as fast as that machine's, inside the 120 minutes
with little to spare.
On this machine the nint testbench took 6.8 CPU minutes at tt and ss_hot
with the configuration's reltol, against 3.9 with reltol of 1e-3 in a CI
run just before (``doc/failures.rst`` 10.4), and the reset testbench took
2.1 minutes at tt alone against 1.2 minutes before its lit runs were read
to the end of integration (section 6). The drawn leaves come next and add the
buffer, legs and bias cells to every testbench that holds them, so their
first step is the merged extracted netlist (review case D1), which also
cheapens every testbench of the core.

15 Four-channel variant
=======================

The variant ``quad`` (``design/quad.spice``) integrates four detectors at
once and reads them one after another through one buffer. The four drawn
cores share one set of strobes, so all four hold capacitors take their frame
at the same instant. The buffer's input is a four-input multiplexer
(``design/mux.spice``) of read legs, one from each core's SHO, each with its
own level shifter. The sequencer is the channel's RTL with CHANNELS = 4.

15.1 Ports
----------

The variant has the channel's ports (section 3), with DET0 to DET3 in place
of DET and two outputs added, as listed in the following table.

==============  =========  ==================  ==============================================
Port            Direction  Level               Function
==============  =========  ==================  ==============================================
DET0 to DET3    input      at VREF             detector nodes of channels 0 to 3
VREF            input      0.50 V              detector bias, from at most 300 ohm with 100 pF
ADC_SAMPLE      output     1.2 V               the ADC samples VOUT on each falling edge
ADC_CHANNEL1,0  output     1.2 V               channel of the next read, stable around each
                                               ADC_SAMPLE pulse
ADC_BASELINE    output     1.2 V               high around the four baseline conversions of the
                                               CDS mode
==============  =========  ==================  ==============================================

15.2 Operation
--------------

The frame is the channel's, except in its reset phase, where the four
channels are read two cycles apart so that every read repeats the channel's
and no leg moves at an ADC sampling edge. The reset phase is listed in the
following table, with k from 0 to 3.

=========  =====  =====================================================================
Cycle      Edge   Event
=========  =====  =====================================================================
0          rise   sample falls, so the four hold capacitors keep frame N
0.5        fall   autozero, clamp and load rise, and read leg 3 falls
1 + 2k     rise   read leg k and ADC_SAMPLE rise
2 + 2k     rise   ADC_SAMPLE falls and the ADC samples channel k
2.5 + 2k   fall   read leg k falls (k = 0 to 2), and ADC_CHANNEL moves to k + 1
8.5        fall   ADC_CHANNEL returns to 0, and leg 3 stays closed
9          rise   sample rises, and the hold capacitors track OUT again
16 onward         as in the channel (section 4)
=========  =====  =====================================================================

ADC_CHANNEL names the channel of the next read, so it is stable from 50 ns
before each ADC_SAMPLE rise to 50 ns after its fall. Leg 3 stays closed from
its read until cycle 0.5 of the next reset phase that reads, and it is also
closed while RSTN is low and in park, so the buffer's input never floats for
longer than the 50 ns between two legs. In a reset phase that follows no
integration (after RSTN or RUN rises) nothing is read and leg 3 stays
closed. RUN low parks the variant once all four reads of the current frame
are done. Between reads the buffer follows channel 3, whose SHO tracks its
OUT from cycle 9.

In CDS mode the baselines are read in the integration, two cycles apart, as
listed in the following table with k from 0 to 3 and c counted from reset
falling. The signals are read in the next reset phase as above, with
ADC_BASELINE low.

=========  =====  =====================================================================
c          Edge   Event
=========  =====  =====================================================================
8          rise   sample falls, so the four hold capacitors keep the baselines
8.5        fall   read leg 3 falls, and ADC_BASELINE rises
9 + 2k     rise   read leg k and ADC_SAMPLE rise
10 + 2k    rise   ADC_SAMPLE falls and the ADC samples the baseline of channel k
10.5 + 2k  fall   read leg k falls (k = 0 to 2), and ADC_CHANNEL moves to k + 1
15         rise   read leg 3 closes again and stays closed
16.5       fall   ADC_BASELINE falls and ADC_CHANNEL returns to 0
17         rise   sample rises, and the hold capacitors track OUT again
=========  =====  =====================================================================

Ch needs four cycles to pull OUT back after c = 17, so NINT below 21 is
taken as 21 in the variant's CDS mode.

When RSTN falls during a read, the open leg k and the closing leg 3 move at
one asynchronous instant, so two followers are briefly joined. No change is
made, because both legs are set by the registers' asynchronous reset, which
no clock edge can order while RSTN is low. A gate interlock would order
them by about one gate delay, less than the spread of the level shifters'
delays (1.46 to 2.30 ns), and closing leg 3 on a later clock edge would let
the buffer's input float while RSTN is held with the clock stopped. The
followers are joined only while the level shifters switch, and no held
charge is at risk, because each hold capacitor sits behind its follower's
gate.

15.3 Blocks and supply current
------------------------------

The variant is made of the channel's leaf cells, as listed in the following
table. No cell is instantiated with m=.

============  ======  ==============================================================
Cell          Count   Use
============  ======  ==============================================================
ctia_core     4       drawn, simulated from its extraction
read_leg      4       in ``mux``, one from each SHO to the buffer's input
buffer_ota    1       unity gain into the ADC's 10 pF
bias_master   1       drives all 13 outputs
bias_output   13      one for each OTA, two for each follower, one for the buffer
lvlshift      10      six for the shared strobes, and one in ``mux`` for each leg
sequencer     1       ``rtl/sequencer.sv`` with CHANNELS = 4, in d_cosim
============  ======  ==============================================================

The supply current is 1.87 mA at 3.3 V and tt in the quad testbench (frame 6,
every channel lit), against the project's 2.2 mA row. That is 0.34 mA more
than the channel's 1.54 mA, so each added channel (core, follower and three
bias outputs) takes 0.11 mA, and the shared buffer's 1.42 mA is most of the
total. The supply current is 1.82 to 1.91 mA over the corners.

A shared strobe drives four cores. LOADB, which drives the 8 um switch of
C_rl, carries about 17 fF of gate and 7.5 fF of extracted wiring in each
core, and 30 fF of estimated wire joins the cores, about 0.13 pF in all. The
channel's lvlshift_delay row loads each output with 0.2 pF at both ends of
VDD and VDDD, so it covers the variant.

15.4 VREF source
----------------

In high gain C1 hangs from OUT to VREF, so every lit channel drives about 19
times its photocurrent into VREF, and a dark channel sees VREF's movement at
its OUT multiplied by about 17. VREF must therefore be driven from a source
of at most 300 ohm, with 100 pF beside the pins. The quad testbench drives
VREF through exactly 300 ohm and 100 pF, so that crosstalk is judged at that
limit.

15.5 Performance
----------------

Every figure below was printed by ``signoff run signoff/quad.toml`` in the
fresh-clone CI on 430cc0d (section 14), with the four cores extracted
and the legs, buffer, bias cells and level shifters as schematics. The quad
testbench (``benches/quad.spice``, high gain, NINT = 100) runs power-up, a
discarded frame at NINT = 2, an all-dark frame, four frames that
rotate 0.3, 0.6, 0.9 and 1.2 nA over the channels, and a crosstalk frame of
1.2, 0, 1.2 and 0 nA. Each read is taken at the falling edge of its
ADC_SAMPLE pulse, and the testbench fails if the ADC_CHANNEL label shown then
is not the channel read. The function, gain and INL figures are each the
worst channel's, and crosstalk and quad_supply are project rows. The results
are listed in the following table.

===================  ================  =========  =========  =========  =========  ==============  ============
Row                  Limit             tt         ss_cold    ss_hot     ff_hot     Source          Bench
===================  ================  =========  =========  =========  =========  ==============  ============
quad_function        at most 2 %       0.105      0.099      0.222      0.178      extracted core  quad
quad_function_typ    12.8 to 17.6      15.57      17.16      14.29      17.00      extracted core  quad
quad_inl             at most 1 %       0.025      0.029      0.020      0.034      extracted core  quad
crosstalk            at most 1 mV      0.20       0.23       0.17       0.27       extracted core  quad
quad_supply          at most 2.2 mA    1.87       1.82       1.89       1.91       extracted core  quad
quad_settle          at most 60 ns     39.2       39.3       49.6       39.2       schematic       mux_step
===================  ================  =========  =========  =========  =========  ==============  ============

quad_function_typ and quad_supply are judged at tt alone. The four channels
agree to within 0.006% in function, 0.002 uV/e- in gain and 0.008% in INL at
each corner, because their cores are the same extracted netlist and the
testbench has no mismatch. Crosstalk is the shift of channels 1 and 3, dark
in the crosstalk frame, from their all-dark reading. The two channels differ
by at most 0.01 mV. The dark level at the ADC input is 1.18 to 1.41 V and
the 1.2 nA level 2.35 to 2.69 V over the corners, as in the channel.

mux_step (``benches/mux_step.spice``) drives four followers from held levels
through the multiplexer and the buffer into the ADC switch and 10 pF, with
leg 3 closed at the start as in park. Its read slots are stretched to
350 ns, so that each step has a settled final value, and keep the table's
order and its 50 ns between legs. Frame A reads 0.5, 1.8, 0.5 and 1.8 V on
HOLD (SHO about 1.2 and 2.5 V), the levels swap while leg 3 is closed, and
frame B reads them swapped, so every leg steps from dark to full and from
full to dark. A last read of channel 0 gives leg 0 a full step after a dark
channel 3. quad_settle is the slowest of the nine reads to 1 mV. The stretch
row quad_settle_stretch (40 ns) is missed at ss_hot with 49.6 ns, which is
the buffer's own tail (buffer_step reads 48.4 ns there with one leg). The
testbench also prints read_error_mv, the largest difference between a read
and its own SHO, which is the buffer's offset and no row (5.7, 3.2, 6.4 and
9.2 mV at the four corners).

The quad_cds testbench (``benches/quad_cds.spice``) runs the variant's CDS
mode and its over-range case, with VREF through 300 ohm and 100 pF. After
power-up and a discarded frame it runs three normal-mode frames at NINT =
100: all dark, 10 nA on channel 1 with dark neighbours, and all dark. CDS
frames follow at high gain: a dark frame, two frames at NINT = 100 that put
0.3, 0.6, 0.9 and 1.2 nA on the channels in two orders, and a frame at
NINT = 21 with 1.2 nA on every channel. The testbench fails on a wrong
ADC_CHANNEL or ADC_BASELINE label at either edge of any of its 48 ADC_SAMPLE
pulses, and on a pulse more. Each row takes the worst channel, and all are
the project's own, at every corner. The results from the same sign-off run
are listed in the following table.

===================  ================  =========  =========  =========  =========
Row                  Limit             tt         ss_cold    ss_hot     ff_hot
===================  ================  =========  =========  =========  =========
quad_over_range      within 2 mV       0.31       0.41       0.32       0.19
quad_cds_function    at most 2 %       0.133      0.133      0.286      0.231
quad_cds_dark        within 2 mV       0.007      0.003      0.007      0.014
quad_cds_floor       at most 2 %       0.31       0.59       1.08       0.87
===================  ================  =========  =========  =========  =========

quad_over_range holds every dark channel of the over-range frame and of the
frame after it within 2 mV of its all-dark reading. The channel read right
after the clipped one settles from the buffer's top rail within the read
(``doc/failures.rst`` 10.5), and the reads of those frames are stepped at
2 ns. At ss_cold all three dark channels of the over-range frame move
together by about 0.40 mV, and the read after the clipped channel adds less
than 0.01 mV to that.

``doc/plots/quad_reads.png`` shows the reset phase in which frame 6 of the
quad testbench (1.2, 0.3, 0.6 and 0.9 nA on channels 0 to 3) is read, at tt
with the cores extracted: the level-shifted legs, ADC_SAMPLE and ADC_CHANNEL
above, and the four SHOs and the ADC input below. Before the first read the
ADC input still holds channel 3 of the frame before. It takes each channel's
level in that channel's read, and the SHOs leave their held levels at cycle
9, when sample rises and the hold capacitors follow OUT in auto-zero.

The logic rows of ``signoff/quad.toml`` have the channel's names and limits
and are judged on the four-channel sequencer (section 9).

15.6 Planted faults
-------------------

The variant's configuration has two planted faults of its own, listed in the
following table with what each gave on a copy of the project.

====================================  ==============================================  ==============================================
Fault                                 Slip                                            Caught by
====================================  ==============================================  ==============================================
mux_leg_complement.patch              leg 1's PMOS gate takes rdb0 instead of rdb1    quad_settle, 219.6 to 223.1 ns at tt, ss_cold
                                      in ``mux.spice``, so channel 1 is read through  and ss_hot (41.0 ns at ff_hot, where the NMOS
                                      its NMOS alone                                  alone passes a full level)
sequencer_quad_last_leg_opens.patch   leg 3 opens at cycle 8.5 like the other legs,   logic_bench of the four-channel sequencer,
                                      so the buffer's input floats until the next     277,298 failed checks
                                      frame's reads
====================================  ==============================================  ==============================================

A leg whose PMOS gate takes its own RD net instead of RDB is not caught by
quad_settle, because that leg conducts while it should be open and the
buffer's input then already sits near its SHO. Such a leg mixes two SHOs in
the other reads, which moved them by up to 1.1 V in a copy of mux_step at
ss_cold, but no row holds read_error_mv.

16 Open items
=============

Every row of the specification is met at every locked corner, and nothing
is waived. The stretch rows are printed and missed, as sections 6 and 7.1
give. The four-channel variant of the specification's later work and the
CDS mode of both variants are built and signed off (sections 4.1, 6.1 and
15). ``signoff/pending``, which CI prints, lists the part not built yet:
the drawn buffer, legs and bias cells with the variant's top-level layout.
Review cases C4, D1 and D4 to D6 (``doc/design_review.rst``) are covered
by it. It also lists two items that are not shown met: CI's 30 minutes,
which fresh-clone CIs of the same testbenches kept by up to 67 s and
missed by up to 48 s, and earlier ones missed by up to 2 min 24 s
(section 14), and
the variant's power-up at ss_cold under the testbenches' time-step
settings (section 14.5).

C2, which keeps the loop's margin in low gain, more than doubles the island
at DET in low gain, so the model's low-gain noise floor at 10 us is 954 e-
at tt and the low-gain dynamic range 64.2 dB (section 8.1, ``make
records``). No row of the specification holds low-gain noise.

GAIN's strobe follows its latch at cycle 0, the edge at which sample falls
and the hold capacitor keeps the frame before. When GAIN changes, the gain
switches move while that sample is taken: switching from low to high gain
before frame 11 of the channel testbench moved the low-gain reading of
frame 10 by -0.28 mV at tt, in a run before the OTA's present bias
(``doc/failures.rst`` 2.5). The gain_change frame, whose gain strobe
also moves at its sample edge, reads 0.20 to 0.22% off the high-gain line
(section 6), which is likely the same disturbance, though the two were not
separated by a run. The disturbance grows with the held level and is
largest for a frame near full scale, so the frame read at a gain change is
to be discarded. Moving the gain strobe to
cycle 0.5, with autozero, clamp and load, would remove it. The channel
testbench therefore changes GAIN one short frame (NINT = 4, not used)
before the CDS frames, and the sequencer is unchanged in this release.

The long_frame testbench (``make long``, outside CI) integrates a dark frame
and then a 1 pA frame of 6.5 ms each at high gain, with the core extracted.
Its runs below predate the bank of section 11.1 and the OTA's present bias
(``doc/failures.rst`` 2.5), and were not repeated. One core simulates about
0.5 ms in 11 minutes at tt and in 16 minutes at ff_hot, so the two frames
take 5 to 7 hours at each corner. The deck ran by ``signoff sim`` at tt and
ff_hot, and both runs were stopped before their end, so the post script
printed no figures. The tt run read the dark frame of NINT = 65535 out, and
the deck logs SHO every 500 us, which tracks OUT while sample is high. The
results are as follows:

- At tt the dark frame of 6.5 ms read 2.24 mV above the dark frame of
  NINT = 100 at the ADC input (1.29391 V against 1.29167 V). With the
  conversion of the 0.6 nA frame of the same run, that is 3.75 fA leaving
  DET, 0.5 fA of it through the detector's 1e15 ohm. In the 1 pA frame SHO
  then rose by 46.7 mV from 7.0 to 7.5 ms, which is 1.00 pA with Cf at
  10.71 fF, that of the bank before section 11.1, and the follower's gain
  of 0.998.
- At ff_hot SHO drifted by 8.9 mV from 1.0 to 4.5 ms of the dark frame,
  which is 25 fA with Cf at 9.77 fF, also before section 11.1. A whole
  dark frame of 6.5 ms would take about 16 mV, 1.4% of the 1.2 V span, in
  the photocurrent's direction. This is above the 20 fA that the design
  review expected at ff and 85 C.

The reading of the 1 pA frames, and the gain over 6.5 ms, are not measured.
The time-step settings of section 14.1 do not shorten this testbench,
because its dark integrations are made almost entirely of clock edges: with
them the first 0.5 ms at tt took 11.3 minutes of one core, so the two
frames would still take about 5 hours at each corner. The deck therefore
keeps its earlier settings, and it was not run to its end.

A frame of NINT = 2 carries almost no signal, because the tapered reset
takes 1.7 to 2.6 cycles of it (section 10). No row covers it, and the
timing table is unchanged in this release.
