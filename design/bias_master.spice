* ------------------------------------------------------------------------------
* bias_master.spice
* Wide-swing cascode master of the bias mirrors
* ------------------------------------------------------------------------------

.subckt bias_master VSS IREF GATE

* IREF drops 0.2 V across RCAS, so the cascode gates (IREF) sit that far above
* the mirror gates (GATE) and every output's mirror drain sits near 0.27 V.
XRCAS  IREF   GATE   VSS  rppd         w=0.5u l=40u
XMCI   GATE   IREF   SRCI VSS  sg13_hv_nmos w=4u   l=2u
XMMI   SRCI   GATE   VSS  VSS  sg13_hv_nmos w=4u   l=4u

* ------------------------------------------------------------------ estimated wire loads
CWIREF IREF   VSS    5f
CWGATE GATE   VSS    5f
* ------------------------------------------------------------------

.ends bias_master
