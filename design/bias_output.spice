* ------------------------------------------------------------------------------
* bias_output.spice
* One 10 uA cascoded sink from the bias master
* ------------------------------------------------------------------------------

.subckt bias_output VSS IREF GATE OUT

* mirror 4u/4u for matching, cascode at l=2u holds the current within 1% from
* 0.7 V to 2.3 V
XMC    OUT    IREF   SRC  VSS  sg13_hv_nmos w=4u   l=2u
XMM    SRC    GATE   VSS  VSS  sg13_hv_nmos w=4u   l=4u

.ends bias_output
