* ------------------------------------------------------------------------------
* lvlshift.spice
* Logic to supply level shifter
* ------------------------------------------------------------------------------

.subckt lvlshift VDD VSS VDDD IN OUT OUTB

* input complement at VDDD
* Thin-oxide devices make INB, because an hv inverter at 1.08 V would have the
* same 0.23 V of gate drive as the pull-downs and would delay one phase.
XMNI   INB   IN    VSS   VSS   sg13_lv_nmos w=1u   l=0.13u
XMPI   INB   IN    VDDD  VDDD  sg13_lv_pmos w=2u   l=0.13u

* pull-downs
* 100 uA at 1.08 V, ss, -40 C. Flips at 3.6 V down to 1.5 um, so 2.7 times margin.
XMNA   NODEA IN    VSS   VSS   sg13_hv_nmos w=4u   l=0.6u ng=2
XMNB   NODEB INB   VSS   VSS   sg13_hv_nmos w=4u   l=0.6u ng=2

* cross-coupled loads
* Long and narrow to limit the current that the pull-down must overcome (59 uA at 3.6 V, ss, -40 C).
XMPA   NODEA NODEB VDD   VDD   sg13_hv_pmos w=0.5u l=1u
XMPB   NODEB NODEA VDD   VDD   sg13_hv_pmos w=0.5u l=1u

* output buffers at VDD
* A small first inverter keeps the load on NODEA and NODEB low, because their
* rising edge comes from the weak loads. 0.2 pF edges 0.6 ns at ss, -40 C.
XMNS   OUTD  NODEB VSS   VSS   sg13_hv_nmos w=0.6u l=0.45u
XMPS   OUTD  NODEB VDD   VDD   sg13_hv_pmos w=1.5u l=0.4u
XMNO   OUT   OUTD  VSS   VSS   sg13_hv_nmos w=3u   l=0.45u
XMPO   OUT   OUTD  VDD   VDD   sg13_hv_pmos w=7u   l=0.4u

XMNSB  OUTBD NODEA VSS   VSS   sg13_hv_nmos w=0.6u l=0.45u
XMPSB  OUTBD NODEA VDD   VDD   sg13_hv_pmos w=1.5u l=0.4u
XMNOB  OUTB  OUTBD VSS   VSS   sg13_hv_nmos w=3u   l=0.45u
XMPOB  OUTB  OUTBD VDD   VDD   sg13_hv_pmos w=7u   l=0.4u

* ------------------------------------------------------------------ estimated wire loads
CWINB  INB   VSS   2f
CWA    NODEA VSS   3f
CWB    NODEB VSS   3f
* ------------------------------------------------------------------

.ends lvlshift
