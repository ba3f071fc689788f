..
   ------------------------------------------------------------------------------
   design_review.rst
   Review findings of the Biaxel plan and their cover
   ------------------------------------------------------------------------------

==========================
Biaxel design review table
==========================

1 Review of the plan
====================

The plan was reviewed twice by reading and hand calculation before any
circuit was drawn. Each finding below names the failing case, its severity,
the fix that was made (or the reason for none) and the bench or run that
covers it. The benches named here are in ``benches/``. A cover marked as not
built yet is listed in ``signoff/pending``.

2 First review
==============

The first review found seven serious and eight minor faults. They are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reset is the fastest integrator loop (feedback factor 0.95, 0.8 pF on
       OUT), so phase margin falls to 36 to 55 degrees at tt and ss_cold.
     - serious
     - C_rl (2 pF) is switched onto OUT in auto-zero and reset until cycle
       24. Eight loop states are checked (cases D14 and D16).
     - ``ctia_loop`` prints each state's margin; row ctia_stability at every
       corner.
   * - R2
     - The buffer's NMOS input pair cannot follow SHO down to its dark level
       (1.09 to 1.33 V), so a dark read takes about 64 ns.
     - serious
     - Complementary input pairs in the buffer.
     - ``buffer_step`` includes a step to the dark level; the dark frame of
       ``channel`` (row function).
   * - R3
     - At ss, -40 C, 3.0 V with MIM at bcs, 1.33 V of swing takes SHO to the
       follower's limit.
     - serious
     - The ss_cold corner takes cap = bcs, and the follower's current source
       is wide with about 0.12 V of saturation voltage.
     - ``channel`` at ss_cold (rows inl and function).
   * - R4
     - A hard reset freezes kT times the whole island plus Cf, not kT Cf.
     - serious
     - Tapered reset. The noise sum counts the island term, because showing
       the taper would need time-varying channel noise modelled by hand in a
       transient run (case T4).
     - ``noise`` (rows noise and noise_stretch).
   * - R5
     - The OTA noise on DET frozen at reset release was missing from the
       budget, and grows with a large input pair.
     - serious
     - Input capacitance at most 60 fF, C_rl on OUT in reset, and the term in
       the noise sum.
     - ``noise`` term noise_reset_ota_e.
   * - R6
     - The drawn core gives no way to break the loop or bias the
       integration states.
     - serious
     - VREFA is a port of its own; integration states are biased through
       noiseless resistors between DET, OUT and INM.
     - ``ctia_loop`` and ``noise``.
   * - R7
     - The feedback factor in integration is 0.01 to 0.04, not 0.075, so the
       integration-state OTA noise is larger.
     - serious
     - Input capacitance limit of R5 and a budget at 0.05.
     - ``noise`` term noise_sample_e.
   * - M1
     - The strobe table broke its own falling-edge rule.
     - minor
     - Edge column in the timing table; integration runs from a rising edge
       to a rising edge.
     - ``sequencer_bench``, whose checker follows the timing table by half
       cycle (row logic_bench).
   * - M2
     - ADC_SAMPLE fell on the edge that opens the read leg.
     - minor
     - Read falls half a cycle after ADC_SAMPLE.
     - ``channel`` (row function).
   * - M3
     - The buffer's second pole ignored the output device's gate
       capacitance.
     - minor
     - Budget at 80 MHz and 30 MHz, buffer current 1.1 mA.
     - ``buffer_step`` and ``buffer_loop``.
   * - M4
     - The whole-channel run ended before the last reading.
     - minor
     - The run goes to 76 us.
     - ``channel`` reads six frames; the CI time is recorded in the
       datasheet.
   * - M5
     - A planted follower-well fault moves INL too little to be caught.
     - minor
     - The circuit faults are C0 at twice its size and the nulling resistor
       shorted.
     - Faults ``tests/faults/buffer_nulling_short.patch`` (buffer_stability)
       and ``tests/faults/c0_double.patch`` (feedback_cap and model_gain).
   * - M6
     - At 3.6 V every rail-to-rail gate sees more than the 3.3 V VGS rating.
     - minor
     - None, because the supply range requires it. The datasheet states it as
       a reliability condition.
     - Datasheet section on operating conditions.
   * - M7
     - A 4 by 5 bank has no centre cell, so C0 and C1 cannot share a
       centroid.
     - minor
     - C0 as two 5 fF halves and C1 as 38 halves.
     - ``design/fb_bank.spice`` and the drawn bank in ``layout/ctia_core.py``;
       inl on the extracted core.
   * - M8
     - Every switch at 0.5 V is NMOS only, so nothing cancels its charge.
     - minor
     - S_az carries a dummy of 0.865 times its size. A half-size dummy left
       2.4 to 4.4 mV, because the T-switch sends about 90% of its channel
       charge to INM.
     - ``autozero`` (row bias_error).

3 Second review
===============

A second reading of the plan found four more cases. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Load fell at cycle 21 while the tapered reset switch still conducted
       (it turns off 107 to 130 ns into the ramp), so C_rl left a loop at
       unity feedback and the reset noise doubled.
     - serious
     - Load falls at cycle 24 in high gain, after the taper has ended at
       every corner. For NINT of 4 or less load stays high through
       integration, so NINT below 2 is still taken as 2.
     - ``rtl/sequencer.sv``; ``reset`` runs the taper with the strobes of the
       timing table.
   * - S2
     - In reset and integration C_az is the only path between DET and INM,
       so the operating point of the loop and noise benches rails OUT.
     - serious
     - Noiseless resistors from OUT to INM, in series with a source that
       sets the OUT level, and from DET to VREF. 1 Tohm proved too weak
       against switch leakage, so the noise bench uses 1 Gohm, whose pole
       lies far below the noise band.
     - ``noise`` prints the operating point of OUT and INM; ``ctia_loop``.
   * - S3
     - The last frame before RUN falls was never read out, and the first
       reset phase after RUN rises pulsed ADC_SAMPLE on a stale hold
       voltage.
     - serious
     - The sequencer reads the last frame out before it parks, and
       ADC_SAMPLE pulses only in a reset phase that follows an integration.
     - ``sequencer_bench`` drops RUN during integration and during a reset
       phase, and raises it again from park (row logic_bench).
   * - S4
     - The level shifter was never run with slow transistors at 3.6 V and
       VDDD at 1.08 V, where its cross-coupled PMOS is strongest.
     - serious
     - The shifter is sized for ss, -40 C, 3.6 V and 1.08 V, and that case
       is a row of the project's configuration.
     - ``lvlshift`` at every corner and at 3.6 V.

4 Review of the first landed channel
====================================

The landed channel was read as netlists and benches, and whole-channel cases
outside CI were simulated. The cases and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The level-shifted gain strobe was named ``gain`` in
       ``design/channel.spice``, which SPICE takes as the port GAIN, so the
       frame-latched gain select was shorted to the pin.
     - serious
     - The internal net is ``gsel`` and no internal net shares a name with a
       port. The channel bench raises GAIN through the pin in the middle of a
       high-gain integration and then runs low-gain frames.
     - ``channel``, project rows gain_change and low_gain at every corner.
   * - T2
     - ``buffer_step`` drove SHO through 3.6 kohm from a stiff source,
       while the core's follower ran at 5 uA and only sources its bias
       current when the read leg shares charge.
     - moderate
     - The follower is a subcircuit of its own (``design/follower.spice``),
       which the core instantiates and the bench drives from a held level.
       With it the bench read 60.9 ns at ss_hot, so the follower now runs at
       10 uA (IB_SF is 20 uA).
     - ``buffer_step`` (row buffer_settle).
   * - T3
     - buffer_settle (58.0 of 60 ns at ss_hot) and buffer_stability (62.3 of
       60 degrees at ff_hot) had thin margins.
     - moderate
     - A 1.1 mA output stage, 40 uA bias diodes on NBIAS and CASO, narrower
       input pairs and Cc of 1.1 pF. The attempts are recorded in
       ``doc/failures.rst``.
     - ``buffer_step`` and ``buffer_loop`` at every corner.
   * - T4
     - A seeded transient-noise run to credit the tapered reset would need
       time-varying channel noise modelled by hand.
     - minor (plan)
     - The run is dropped from the plan. The noise row keeps the hard-reset
       estimate, and the 150 electron stretch is left to a correlated double
       sampling mode.
     - ``noise`` (unchanged).
   * - T5
     - The cascoded NMOS mirror devices of the OTA have more transconductance
       than the input pair, so they are its largest noise sources.
     - minor
     - None now, because the bottom of the OUT range limits their overdrive.
     - Per-device listing of the ``noise`` bench (reset_contributions.txt).

5 Review of the layout plan
===========================

The layout plan was read with the kit's rule decks, PCell code and extraction
coefficients. The cases and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Coupling from DET or INM to OUT adds to Cf, and function_typ has
       about 2 fF of room.
     - serious
     - C0's halves at the ends of the middle row, DET leaves through the
       dummy ring, no DET or INM wire over OUT's Metal5, C_az between the OTA
       and the bank. The extraction gives 0.64 fF from DET and 0.04 fF from
       INM, so 0.69 fF is added to Cf.
     - function_typ on the extracted core; the noise bench prints the
       effective Cf (cf_ff).
   * - L2
     - Once the core has its layout, a schematic-only C0 fault changes
       nothing that is simulated.
     - serious
     - The C0 fault patches ``design/fb_bank.spice`` and
       ``layout/ctia_core.py`` alike and is rebuilt with ``make build``.
     - Faults c0_double_core (feedback_cap, the effective Cf on the
       extracted core) and c0_double_model (model_gain) in
       ``signoff/biaxel.toml``.
   * - L3
     - The cmim PCell draws TopMetal1 narrower than TM1.a on small units.
     - minor
     - Every unit, dummies included, gets a TopMetal1 square of 1.65 um, and
       the pitch of 3.3 um keeps TM1.b and MIM.e.
     - DRC of ctia_core.
   * - L4
     - A layout fault is only caught where LVS runs on a redrawn GDS.
     - minor
     - The layout fault is in ``signoff/ctia_core.toml`` with
       build = "make layout".
     - Fault ``tests/faults/layout_pair_gate.patch``.
   * - L5
     - The channel run length did not fit the added frames.
     - minor
     - The run length follows the frame list (ten frames to 124 us).
     - ``channel``.
   * - L6
     - Devices of the extracted core are renumbered, so a bench cannot read
       the follower inside it.
     - minor
     - ``buffer_step`` instantiates the follower subcircuit. The noise sum
       finds the reset switch by its middle node, not by name.
     - ``buffer_step`` and ``noise`` on the extracted core.


6 Review of the signed-off channel and of the plan beyond the specification
===========================================================================

The signed-off channel was read as netlists, layout plot, timing plot,
datasheet and model, and its CI was run again in a fresh clone. The plan's
next steps (verification cost, CDS mode, four-channel variant, drawn buffer
and bias) were then read against the built design without simulation. The
cases and their cover are listed below. C2 and C5 are cases of the
four-channel variant, which is now built, and C4's drawn leaves are later
work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI took 49 minutes on 8 cores against the specification's 30. Each
       whole-channel transient took about 19 minutes of one loaded core, and
       CI ran 24 of them and two C0 faults that reran the channel and the
       model. A 2-core machine would pass the 120 minutes that CI may take.
     - serious
     - The cost was measured first (datasheet section 14). XSPICE lowers
       ngspice's trtol from 7 to 1 wherever an A device is present, and the
       clock's corners force short steps at every edge. The channel, nint
       and powerup decks and the model's frame pair set trtol back to 7 and
       reltol to 1e-3, which moved overload_recovery too far to be kept on
       the overload deck, and both C0 faults now rerun short benches.
     - The fresh-clone CI time and the bench CPU table of datasheet
       section 14.
   * - V2
     - The model's buffer settling was 79.9 ns at ss_hot where the
       transistors settle in 48.4 ns, because the model took slew and one
       pole while the last millivolts follow a slower pole and zero pair.
     - moderate
     - The model takes the slew rate, the main time constant, the overshoot
       at which the tail takes over and the tail's time constant from its own
       transistor step.
     - Project row model_settle (within 10%) at every corner, ``model``.
   * - C1
     - A CDS baseline sampled at c = 5 with C_rl still on OUT would carry
       about 12 mV of the settling pedestal into the CDS difference.
     - serious (plan)
     - Load falls at c = 4, the baseline is held at c = 8, and the state
       with neither Ch nor C_rl on OUT becomes a sixth ctia_loop state.
     - cds_dark and cds_rejection on the channel testbench, quad_cds_dark
       on quad_cds, and the sixth state of ctia_loop, whose margin counts
       in ctia_stability (section 8).
   * - C2
     - Four reads in consecutive 100 ns slots leave the ADC no room to
       track, and a leg would move at the ADC's sampling edge.
     - serious (plan)
     - Each read repeats the single channel's, two cycles apart, and sample
       rises at cycle 9.
     - The four-channel sequencer bench, which checks the table and that no
       two legs are closed together, mux_step's quad_settle (at most
       49.6 ns, ss_hot) and the quad bench's crosstalk row (at most
       0.35 mV, tt).
   * - C3
     - The first cost plan could not reach its own budget, a split channel
       bench would repeat its power-up and reference frames, and a setting
       accepted on the channel bench alone could move overload_recovery
       unseen.
     - serious (plan)
     - Benches are merged rather than split, and each setting is accepted
       on every figure that it touches at all four corners.
     - As V1, with the figures before and after in datasheet section 14.
   * - C4
     - With the buffer drawn as one cell, buffer_loop would still simulate
       its child's schematic and the nulling fault would go uncaught.
     - serious (plan)
     - Leaf cells buffer_ota, read_leg, bias_master and bias_output, which
       ``design/channel.spice`` composes directly and every bench names.
       The nulling fault patches ``design/buffer_ota.spice``.
     - ``signoff run signoff/biaxel.toml`` before and after the split, with
       every figure within a tenth of its margin (datasheet section 14.3),
       and the nulling fault caught on buffer_stability. Drawing the leaves,
       with their configurations and the fault in both views, is later
       work.
   * - C5
     - The four-channel current budget did not add up and took the buffer
       at 1.3 mA where the built one draws 1.42 mA.
     - minor (plan)
     - The budget is taken from the built blocks, about 1.8 mA.
     - The quad bench's quad_supply row: 1.80 mA at tt against 2.2 mA.
   * - V3
     - The bank was drawn at its schematic values, so the extraction added
       to both gains. The effective Cf was 10.71 fF at tt, and X carried
       28 fF to OUT that adds to C1, so low gain read 14% under its 200 fF
       line and the gain ratio was 21.4.
     - moderate
     - C0's halves are drawn as 1.71 um and C1's units as 1.63 um squares
       in ``design/fb_bank.spice`` and ``layout/ctia_core.py`` alike, with
       the common centroid and the dummy ring kept.
     - feedback_cap (the noise bench's effective Cf, 10.09 fF at tt),
       function_typ and low_gain (ratio 19.95 at tt) on the extracted core,
       and the drawn and effective capacitances of datasheet section 11.
   * - V4
     - The extracted core leaks about 26 fA at ff_hot, above the 20 fA that
       the plan expected, so a 6.5 ms dark frame takes about 1.4% of the
       span.
     - minor
     - None asked. The leakage is at INM and DET, whose extracted junctions
       are larger than the schematic's defaults.
     - The model's dark current (``model``) and the long-frame records.


7 Review of the four-channel plan
=================================

The four-channel plan was read against the requirements, the plan and the
built channel without simulation. The cases and the tests or runs that now
cover them are listed below. Q5 is covered by the CDS mode (section 8). The figures are from ``signoff sim
signoff/quad.toml quad --corner tt`` and ``--corner ss_cold,ss_hot,ff_hot``
and from ``signoff sim signoff/quad.toml mux_step`` at the four corners,
with the cores extracted and the legs, buffer and bias as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The buffer's input node floats whenever no leg is closed. After a
       long frame or a park it could rest far from SHO, and a first read
       would step further than the 1.2 V that buffer_step judges.
     - moderate
     - In the variant leg 3 stays closed from its read until cycle 0.5 of
       the next reset phase that reads, in park and while RSTN is low, so
       the node never floats for longer than the 50 ns between two legs.
       The channel keeps its table, and its resting level is found from an
       operating point with the leg open. That level lies near VDD rather
       than near ground, because the leg's PMOS junction to its well
       leaks more than the NMOS junction, so the worst first read is to a
       dark SHO.
     - ``buffer_step`` at every corner: HELD rests at 2.860 V at ss_hot and
       3.398 V at ff_hot, and the first read settles in at most 55.5 ns
       (dark, ss_hot). ``mux_step`` starts with leg 3 closed as in park and
       settles every read in at most 49.6 ns (ss_hot). The four-channel
       sequencer bench checks leg 3 through park and RSTN, and the planted
       fault ``sequencer_quad_last_leg_opens.patch`` is caught by it.
   * - Q2
     - Each lit channel drives about 19 times its photocurrent into VREF
       through C1, so a dark channel moves with VREF's source impedance.
     - moderate
     - VREF's source is stated as at most 300 ohm with 100 pF, and the quad
       bench drives VREF through exactly that.
     - The crosstalk row of the quad bench: a dark channel read after and
       beside 1.2 nA channels moves by at most 0.35 mV (tt) against 1 mV.
   * - Q3
     - The variant's benches add about 10 minutes of wall time to CI when
       the configurations run one after another.
     - moderate
     - The configurations run side by side with the longest runs first
       (``make signoff``), and the quad bench is the first of its
       configuration.
     - The fresh-clone CI time and the CPU table of the datasheet's
       section 14.
   * - Q4
     - ADC_CHANNEL changing at the edge where ADC_SAMPLE rises is a race.
     - minor
     - ADC_CHANNEL moves at cycle 2.5 + 2k and returns to 0 at 8.5.
     - The four-channel sequencer bench, whose monitor holds ADC_CHANNEL
       from 50 ns before each ADC_SAMPLE rise to 50 ns after its fall, and
       the quad bench, which reads the label at each sampling edge and
       fails on a wrong one.
   * - Q5
     - In CDS mode at the NINT floor, Ch rejoins OUT too close to the
       signal sample.
     - minor
     - NINT below 21 is taken as 21 in the variant and below 15 in the
       channel.
     - The sequencer benches (NINT of 0 to 22 in CDS mode), cds_floor on
       the channel testbench and quad_cds_floor on quad_cds.
   * - Q6
     - A level-shifter row judged only at the locked corners would miss
       the shifter's weakest case.
     - minor
     - The channel's lvlshift row runs at both ends of VDD and loads each
       output with 0.2 pF. LOADB, which drives the 8 um switch of C_rl,
       carries in each core about 17 fF of switch gates and 7.5 fF
       of extracted wiring, and 30 fF of estimated wire joins the four
       cores, about 0.13 pF in all.
     - lvlshift_delay, which already runs so.
   * - Q7
     - A configuration that includes the locked file outside the project
       cannot be read in a clone with nothing beside it.
     - minor
     - The variant's configuration includes the project's copy,
       ``signoff/quad.limits.toml``.
     - The sign-off's lock check, which passes in a fresh clone.

The plan also put about 50 fF on the buffer's input node. An .ac check of
``design/mux.spice``, in a throw-away deck that is not kept in the
project, gave 26 fF without the buffer (four legs of about 11 fF
and 15 fF of estimated wire) and 76 to 86 fF with the buffer's own input,
which the channel's node also carries. The settling rows are judged with that
load.


8 Review of the landed variant and of the CDS plan
==================================================

The landed variant was read and its CI rerun, and the plans for the CDS
mode and the drawn leaves were read apart from their design.
The cases of the CDS mode and of the variant's repairs, and D14 to D16,
found later in the landed channel and its datasheet, are listed below with
the tests or runs that cover them. D1 and D4 to D6 belong to the drawn
leaves, which are not built yet (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - Above full scale a CDS difference can read as an in-range current
       (10 nA) or as dark (16 to 23 nA), because the baseline already holds
       0.8 us of current.
     - serious
     - The datasheet gives an over-range test on each pair's signal
       conversion, with its threshold at each corner (section 6.1).
     - cds_over_range and cds_over_range_flags on the channel testbench:
       10 and 25 nA frames flagged, no in-range frame flagged, and the dark
       frame after them within 2 mV of a clean dark difference.
   * - D3
     - ADC_BASELINE rising with ADC_SAMPLE would repeat the race that Q4
       removed.
     - moderate
     - ADC_BASELINE rises at c = 8.5 and falls with the last baseline
       read's leg (c = 10.5, or 16.5 in the variant). A conversion cut by
       RSTN is stated as invalid.
     - The sequencer benches' monitors, and the label checks of the channel
       and quad_cds testbenches at both edges of every ADC_SAMPLE pulse.
       The planted fault ``sequencer_cds_baseline_short.patch`` is caught
       by logic_bench.
   * - D7
     - Every CDS row ran at NINT = 100, so a wrong floor would pass.
     - minor
     - A 1.2 nA frame at the floor (15, or 21 in the variant).
     - cds_floor and quad_cds_floor, and the sequencer benches.
   * - D8
     - A charge packet late in the release leaves part of itself in the
       CDS difference, and a separate normal-mode packet frame repeats the
       packet frame's own signal conversion.
     - minor
     - The packet is put onto DET at c = 2.5 to 3.5 and judged against the
       same frame's signal conversion.
     - cds_rejection on the channel testbench.
   * - D9
     - The sixth loop state was dated c = 4 to 11, but sample stays high
       until c = 8, so Ch is on OUT at both samples.
     - minor (plan)
     - The state runs from c = 8 until sample rises, and the CDS noise
       samples the integration state twice.
     - The sixth state of ctia_loop (pm_bare_deg) and cds_noise.
   * - D10
     - When RSTN falls during a read of the variant, leg k opens and leg 3
       closes at one asynchronous instant.
     - minor
     - Recorded with no change, because no clock edge can order registers
       held in reset, and a gate interlock would order them by less than
       the spread of the level shifters' delays (datasheet section 15.2).
     - The four-channel sequencer bench, which checks leg 3 closed while
       RSTN is low.
   * - D11
     - The variant's power-up stopped with "Timestep too small" at IREF
       under the configuration's own time-step settings.
     - moderate
     - The whole-channel and whole-variant testbenches take IREF from a
       reference with a real compliance and the pin capacitance of a
       reference output (``benches/iref_source.spice``), except the powerup
       testbench, which keeps its reference ramped with VDD
       (``doc/failures.rst`` 10.4).
     - ``make startup``: both variants at the four corners under both
       settings (datasheet section 14.5).
   * - D12
     - Readings printed with six significant digits put nint_change and
       powerup_order on one 10 uV step.
     - minor
     - The whole-channel testbenches write their readings as wrdata tables
       and the variant's testbenches with print, both with ten significant
       digits, each interpolated from the waveforms at the sampling instant
       because meas keeps seven. The figures are printed with nine. The
       long_frame testbench, outside CI, still writes six.
     - The readings' tests (``tests/test_readings.py``,
       ``tests/test_special.py``, ``tests/test_quad.py``,
       ``tests/test_cds.py``, ``tests/test_quad_cds.py``), and the figures
       of datasheet section 10.
   * - D13
     - In the variant, the channel read right after an over-range channel
       carried the buffer's settling from SHO's clip, 3.4 mV at ff_hot.
     - moderate
     - None to the circuit. A short deck showed the residue to be the
       solver's step across the buffer's recovery from its top rail: 0.24 mV
       at ff_hot with 0.1 ns steps against 4.1 mV with the whole-channel
       settings. quad_cds and the channel testbench step those reads at
       2 ns (``doc/failures.rst`` 10.5).
     - quad_over_range on quad_cds at every corner, and cds_over_range on
       the channel testbench.
   * - D14
     - Low gain, 24 nA: C_rl's ramp current held DET 2 mV below VREF.
     - serious
     - Load falls at c = 4 in both gains, with more OTA gm and a re-centred
       dummy.
     - detector_settle at 12 and 24 nA in low gain.
   * - D15
     - The datasheet gave VOUT's range with no condition and bounded the
       gain-change disturbance by a half-scale frame.
     - minor
     - It states where buffer_settle holds and that the frame read at a
       gain change is discarded.
     - Datasheet sections 3, 4 and 16.
   * - D16
     - Low gain with neither Ch nor C_rl on OUT kept 42 degrees.
     - serious
     - C2, 0.5 pF, joins DET in low gain.
     - The eighth state of ctia_loop; row ctia_stability.
