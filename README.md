# Biaxel

Biaxel is one auto-zeroed capacitive transimpedance (CTIA) channel for an
external AlGaN UV photodiode, built on the sg13_hv devices of IHP SG13G2 for a
3.0 to 3.6 V supply and -40 to 85 C. The photocurrent is integrated on a 10 fF
(high gain) or 200 fF (low gain) MIM feedback capacitor, the result is sampled
at one instant onto a hold capacitor, and a PMOS source follower and a Miller
buffer with a rail-to-rail input drive the 10 pF sampling capacitor of the
on-chip SAR ADC. A SystemVerilog sequencer makes every strobe from a 10 MHz
clock and a programmable integration count.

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

## Results

RESULTS_TABLE

## Use

Run the whole channel at the typical corner and print its figures:

    make channel

Build everything and pass the tests (pytest and the sign-off of every
configuration in `signoff/`), as CI does:

    make test

The project needs ngspice 45 with XSPICE, Verilator, Python 3 with numpy,
scipy, pytest and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit for each block, and `channel.spice`, which wires them |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, one for each bench of the sign-off |
| `biaxel/` | Python measurements for the channel and noise benches |
| `tests/` | pytest tests of the measurements, with their cases |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |
