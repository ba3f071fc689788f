* ------------------------------------------------------------------------------
* adc_input.spice
* ADC sampling switch and capacitor on VOUT
* ------------------------------------------------------------------------------

* CAP is a port, so that a testbench reads the held sample.
.subckt adc_input VDD VSS VDDD VOUT ADC_SAMPLE CAP
XLS    VDD VSS VDDD ADC_SAMPLE SW SWB lvlshift
* 20/0.45 um and 40/0.4 um: 86 to 224 ohm over 0.9 to 2.8 V of VOUT at tt,
* 27 C and 3.0 to 3.6 V, at most 2.3 ns with the 10 pF against the buffer's
* 60 ns.
XSWN   VOUT SW  CAP VSS sg13_hv_nmos w=20u l=0.45u ng=4
XSWP   VOUT SWB CAP VDD sg13_hv_pmos w=40u l=0.4u  ng=8
CS     CAP  VSS 10p
.ends adc_input
