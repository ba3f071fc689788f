# Biaxel

Biaxel is an auto-zeroed capacitive transimpedance (CTIA) front end for
external AlGaN UV photodiodes, built on the sg13_hv devices of IHP SG13G2 for
a 3.0 to 3.6 V supply and -40 to 85 C. It comes in two variants that share
their cells:

- `channel` (`design/channel.spice`): one detector, one integrator core and
  one buffer into the 10 pF sampling capacitor of the on-chip SAR ADC.
- `quad` (`design/quad.spice`): four detectors integrated at once by four
  cores on one set of strobes, and read one after another through a
  four-input multiplexer into the same buffer.

In each core the photocurrent is integrated on a 10 fF (high gain) or 200 fF
(low gain) MIM feedback capacitor, the result is sampled at one instant onto
a hold capacitor, and a PMOS source follower drives SHO. In low gain a
0.5 pF shunt C2 also joins the detector node, which halves the integrator's
feedback factor, so its loop keeps its margin while OUT carries neither the
hold capacitor nor the 2 pF load. A read leg (a
transmission gate) connects SHO to a Miller buffer with a rail-to-rail input.
A SystemVerilog sequencer with a CHANNELS parameter of 1 or 4 makes every
strobe from a 10 MHz clock and a programmable integration count. The
integrator core is drawn from the kit's PCells, and every testbench that
contains it simulates its extraction.

The channel's signal path is shown below.

```
 photodiode                 C0 10f
 100f || 1e15  DET o--+--------||--------+-- OUT --[S_sh]--+-- HOLD --> PMOS SF --> SHO
                      |  C1 190f         |   |             |                        |
                      +--||-- X [S_g to DET, S_gb to VREF]  [S_rl]-- C_rl  Ch 0.3p       [S_rd] read leg
                      +--[S_rst T-switch, tapered]------+        2p                         |
                      +--[S_clp]-- VREF                 |                         buffer (Miller, x1,
                      +--||-- INM --(-)\                |                          rail-to-rail input)
                        C_az 1p        >  OTA ----------+                                   |
                            VREFA --(+)/   INM --[S_az T-switch]-- OUT           VOUT --> 10 pF ADC
```

With the CDS pin high, each frame is also read once after reset release
(the baseline), through the same hold capacitor, buffer and ADC, while
ADC_BASELINE marks those conversions. The difference of the baseline and the
signal that the ADC's user forms holds no reset kT/C, no OTA noise frozen
at release, no auto-zero sample and no pedestal. No analog device is added
for it. A signal conversion near the top of the range marks the pair as
over range (datasheet section 6.1).

The variant repeats the core four times and shares the rest, as shown below.
The legs close one after another, two clock cycles apart, and ADC_CHANNEL[1:0]
names the channel that the ADC samples. Leg 3 stays closed between frames, so
the buffer's input never floats.

```
 DET0 --[ctia_core 0]-- SHO0 --[read leg 0]--+
 DET1 --[ctia_core 1]-- SHO1 --[read leg 1]--+-- HELD --> buffer (x1) --> VOUT --> 10 pF ADC
 DET2 --[ctia_core 2]-- SHO2 --[read leg 2]--+
 DET3 --[ctia_core 3]-- SHO3 --[read leg 3]--+
        shared strobes, bias, VREF and sequencer (CHANNELS = 4)
```

## Results

The figures below are each the worst over the four locked corners (tt,
ss_cold, ss_hot, ff_hot) unless the row names one corner. Each was printed by
`signoff run signoff/biaxel.toml`, which `make test` runs in CI. "Extracted
core" means that ctia_core was simulated from its drawn and extracted layout
and the other blocks from their schematics. The datasheet (`doc/datasheet.rst`)
gives every corner.

| Row | Limit | Figure | Corner | Netlist | Bench |
|---|---|---|---|---|---|
| inl | at most 1 % | 0.029 % | ff_hot | extracted core | channel |
| function | at most 2 % | 0.24 % | ss_hot | extracted core | channel |
| function_typ | 12.8 to 17.6 uV/e- | 15.57 uV/e- | tt | extracted core | channel |
| supply_current | at most 1.7 mA | 1.54 mA | tt | extracted core | channel |
| low_gain (project row) | 0.58 to 0.98 uV/e- | 0.717 uV/e- | ss_hot | extracted core | channel |
| gain_change (project row) | at most 2 % | 0.22 % | tt | extracted core | channel |
| buffer_settle | at most 60 ns | 48.4 ns | ss_hot | schematic | buffer_step |
| buffer_stability | at least 60 deg | 67.5 deg | ss_cold | schematic | buffer_loop |
| ctia_stability | at least 60 deg | 68.7 deg | ss_cold | extracted core | ctia_loop |
| detector_settle | at most 1.0 us | 0.47 us | ss_hot | extracted core | reset |
| bias_error | within 2 mV, mean and 3 sigma | -0.14 to +0.14 mV | tt, 30 samples | extracted core | autozero |
| noise | at most 250 e- (estimate) | 225 e- | ff_hot | extracted core | noise |
| feedback_cap (project row) | 9.0 to 12.0 fF | 9.21 fF | ss_cold | extracted core | noise |
| lvlshift_delay (project row) | at most 10 ns | 2.30 ns | ss_hot, 3.6 V | schematic | lvlshift |
| bias_current (project row) | 9.5 to 10.5 uA | 10.09 uA | ff_hot | schematic | bias |
| bias_compliance (project row, node at 0.7 V) | 9.5 to 10.5 uA | 9.95 uA | ss_hot | schematic | bias |
| model_agreement | at most 3 % | 0.37 % | ss_cold | extracted core against the model | model |
| model_settle (project row) | at most 10 % | 7.6 % | ff_hot | model against its own transistor step | model |
| model_gain (project row) | 12.8 to 17.6 uV/e- | 15.53 uV/e- | tt | model | model_blocks |
| logic_bench | 0 failures | 0 of 3,215,758 checks | tt (RTL) | Verilator | sequencer_bench |
| logic_reset | 0 unknown outputs | 0 | tt (RTL) | Icarus | sequencer_reset |
| logic_setup_slack | at least 0 ns | 28.89 ns | slow Liberty | routed, OpenSTA | sequencer_flow |
| logic_hold_slack | at least 0 ns | 0.11 ns | fast Liberty | routed, OpenSTA | sequencer_flow |
| logic_route | 0 violations | 0 | | routed | sequencer_flow |
| logic_rules (project row) | 0 violators | 0 | slow and fast Liberty | routed, OpenSTA | sequencer_flow |
| overload_recovery (project row) | at most 2 mV | 0.80 mV | ff_hot | extracted core | overload |
| nint_change (project row) | at most 1 % | 0.0008 % | ss_cold | extracted core | nint |
| nint_clip (project row) | at most 1 mV | 0.0040 mV | ff_hot | extracted core | nint |
| powerup_order (project row) | at most 1 % | 0.022 % | ss_cold, both orders | extracted core | powerup |
| cds_function (project row) | at most 2 % | 0.25 % | ss_hot | extracted core | channel |
| cds_dark (project row) | within 2 mV | 0.046 mV | ff_hot | extracted core | channel |
| cds_rejection (project row) | at most 2 % | 0.15 % | ff_hot | extracted core | channel |
| cds_over_range (project row) | within 2 mV | 0.69 mV | ff_hot | extracted core | channel |
| cds_over_range_flags (project row) | 0 misjudged pairs | 0 | every corner | extracted core | channel |
| cds_floor (project row) | at most 2 % | 1.30 % | ss_hot | extracted core | channel |
| cds_noise (project row) | at most 150 e- (estimate) | 85 e- | ss_hot | extracted core | noise |

`signoff run signoff/biaxel.toml` ends in SIGNOFF PASS, with all five planted
faults caught. CI runs it side by side with the variant's and the core's
configurations, and its run in a fresh clone on 430cc0d took 28 min 53 s on 8
cores and 199.8 minutes of CPU time. Runs of the same benches on 4a5335a,
c4c5f7e and df23e08 took 29 min 22 s, 30 min 38 s and 30 min 48 s, and
earlier runs of nearly the same benches up to 32 min 24 s, so CI's 30 minutes
are not shown met with margin
(`signoff/pending`, datasheet section 14). The drawn core has its own
configuration, `signoff/ctia_core.toml`, which judges DRC, LVS and
ctia_stability on the core alone and ends in SIGNOFF PASS. ctia_stability is
set by low gain with neither Ch nor C_rl on OUT, whose loop runs at 33 to
45 MHz with C2 on DET.
detector_settle covers high gain dark and at 1.2 nA and low gain at 12 and
24 nA, each lit run read to the end of integration, where DET stays within
0.78 mV of VREF (low gain at 24 nA, ss_hot). The stretch rows are missed:
noise is 225 e- against 150 e-, CDS noise 85 e- against 65 e-, and buffer
settling 48.4 ns against 40 ns. Bias error before auto-zero is -5.88 to
+7.11 mV over the same samples. The bank's units are drawn smaller by what
the extraction adds, so that the effective capacitances are 10.08 and
201.3 fF at tt and the gain ratio is 19.95 (datasheet section 11.1). In CDS
mode a pair whose signal conversion lies above VDD less 0.18 V is over range
(datasheet section 6.1).

The four-channel variant's rows are printed by `signoff run signoff/quad.toml`,
which ends in SIGNOFF PASS with both of its planted faults caught, and are
listed in the following table. The function, gain and INL figures are the
worst of the four channels, with the cores extracted.

| Row | Limit | Figure | Corner | Netlist | Bench |
|---|---|---|---|---|---|
| quad_function | at most 2 % | 0.22 % | ss_hot | extracted cores | quad |
| quad_function_typ | 12.8 to 17.6 uV/e- | 15.57 uV/e- | tt | extracted cores | quad |
| quad_inl | at most 1 % | 0.034 % | ff_hot | extracted cores | quad |
| crosstalk (project row) | at most 1 mV | 0.27 mV | ff_hot | extracted cores | quad |
| quad_supply (project row) | at most 2.2 mA | 1.87 mA | tt | extracted cores | quad |
| quad_settle | at most 60 ns | 49.6 ns | ss_hot | schematic | mux_step |
| logic_bench | 0 failures | 0 of 4,394,340 checks | tt (RTL) | Verilator | sequencer_bench |
| logic_reset | 0 unknown outputs | 0 | tt (RTL) | Icarus | sequencer_reset |
| logic_setup_slack | at least 0 ns | 28.49 ns | slow Liberty | routed, OpenSTA | sequencer_flow |
| logic_hold_slack | at least 0 ns | 0.10 ns | fast Liberty | routed, OpenSTA | sequencer_flow |
| logic_route | 0 violations | 0 | | routed | sequencer_flow |
| logic_rules (project row) | 0 violators | 0 | slow and fast Liberty | routed, OpenSTA | sequencer_flow |
| quad_over_range (project row) | within 2 mV | 0.41 mV | ss_cold | extracted cores | quad_cds |
| quad_cds_function (project row) | at most 2 % | 0.29 % | ss_hot | extracted cores | quad_cds |
| quad_cds_dark (project row) | within 2 mV | 0.014 mV | ff_hot | extracted cores | quad_cds |
| quad_cds_floor (project row) | at most 2 % | 1.08 % | ss_hot | extracted cores | quad_cds |

VREF must come from a source of at most 300 ohm with 100 pF at the pins,
because each lit channel drives about 19 times its photocurrent into VREF,
and the quad testbench judges crosstalk through exactly that source. The
stretch row quad_settle_stretch (40 ns) is missed at ss_hot with 49.6 ns,
the buffer's own tail. Datasheet section 15 gives the variant's ports,
timing and every corner.

## Use

Run the whole channel at the typical corner and print its figures:

    make channel

Run the four-channel variant at the typical corner in the same way:

    make quad

Draw the integrator core into `build/gds/ctia_core.gds`:

    make layout

Build everything and pass the tests (pytest and the sign-off of every
configuration in `signoff/`), as CI does:

    make test

Run the CI tests as `make test` does while recording the CPU time of every
sign-off run folder, and print it by bench and corner:

    make cost

Run the block testbenches at the corner crossings, outside CI:

    make crossings

Power both variants up at the four corners, under the configuration's own
time-step control and with the testbenches' settings, outside CI:

    make startup

Make the model's records of linearity and dynamic range at the four
corners (`doc/records.rst` and two plots), outside CI:

    make records

Integrate frames of 6.5 ms at tt and ff_hot, outside CI, which takes hours:

    make long

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys
and the OpenROAD flow scripts (`$FLOW_HOME`), KLayout, Python 3 with
numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit for each block, and `channel.spice`, `quad.spice` and `mux.spice`, which wire them |
| `layout/` | the KLayout script that draws ctia_core, and its plot |
| `rtl/` | the sequencer and its d_cosim wrappers for one and four channels |
| `benches/` | ngspice decks, one for each bench of the sign-off |
| `biaxel/` | Python measurements, the model and its bench, and the records |
| `tb/` | the sequencer's Verilator testbench and Icarus reset test, each for one or four channels |
| `flow/` | the sequencer's OpenROAD flow settings, constraints and script |
| `tests/` | pytest tests of the measurements, with their cases and planted faults |
| `signoff/` | the configurations, the locked limits, the pending list, the crossings and the long frame |
| `doc/` | datasheet, design review, failure notes and plots |
