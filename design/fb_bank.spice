* ------------------------------------------------------------------------------
* fb_bank.spice
* Integration capacitor bank, low-gain shunt and gain switches
* ------------------------------------------------------------------------------

.subckt fb_bank DET OUT VREF GAIN GAINB VSS

* C0, two halves
* 1.71 um squares of 4.66 fF, because the drawn bank adds about 0.7 fF of DET
* and INM coupling to OUT. DET and X take the top plates, away from the substrate.
XC0_1    DET  OUT  cap_cmim w=1.71u l=1.71u mm_ok=1
XC0_2    DET  OUT  cap_cmim w=1.71u l=1.71u mm_ok=1

* C1, 38 halves
* 1.63 um squares of 4.25 fF, because the drawn X top metal adds about 29 fF
* over OUT's Metal5.
XC1_1    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_2    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_3    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_4    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_5    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_6    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_7    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_8    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_9    X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_10   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_11   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_12   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_13   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_14   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_15   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_16   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_17   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_18   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_19   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_20   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_21   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_22   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_23   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_24   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_25   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_26   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_27   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_28   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_29   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_30   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_31   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_32   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_33   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_34   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_35   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_36   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_37   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1
XC1_38   X    OUT  cap_cmim w=1.63u l=1.63u mm_ok=1

* C2, low-gain shunt
* 0.5 pF on DET in low gain only. It cuts the feedback factor from OUT by
* half, so with neither Ch nor C_rl on OUT the loop crosses near 40 MHz, not
* 95 MHz. DET holds still, so C2 draws no ramp current, and high gain never
* sees it.
XC2      Y    VREF  cap_cmim w=18.2u l=18.2u

* gain switches
* NMOS only, because X, Y, DET and VREF all sit at 0.5 V
XSG      X    GAIN  DET  VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSGB     X    GAINB VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1
* Y is parked at VREF in high gain, so XSL holds no voltage and its junction
* is all that DET carries of C2.
* 2u as XSG: 4u gave a degree less margin, because the switch's resistance
* in series with C2 lends phase near the crossover, and twice the junction
XSL      Y    GAIN  DET  VSS sg13_hv_nmos w=2u l=0.45u ng=1
* minimum, because it only parks Y
XSLB     Y    GAINB VREF VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends fb_bank
