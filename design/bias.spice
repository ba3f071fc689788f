* ------------------------------------------------------------------------------
* bias.spice
* Cascode current mirrors from IREF
* ------------------------------------------------------------------------------

.subckt bias VDD VSS IREF IB_OTA IB_SF IB_BUF

* master, wide-swing cascode
* IREF drops 0.2 V across RCAS, so the cascode gates (IREF) sit that far above the
* mirror gates (GATE) and every mirror drain sits near 0.27 V. The block has no
* branch of its own, so VDD is left unconnected.
XRCAS  IREF   GATE   VSS  rppd         w=0.5u l=40u
XMCI   GATE   IREF   SRCI VSS  sg13_hv_nmos w=4u   l=2u
XMMI   SRCI   GATE   VSS  VSS  sg13_hv_nmos w=4u   l=4u

* outputs
* Mirrors 4u/4u for matching, cascodes at l=2u hold the current within 1% from 0.7 V to 2.3 V.
* IB_SF is 20 uA, because the follower must recharge SHO at 10 uA after the
* read leg closes.
XMCO   IB_OTA IREF   SRCO VSS  sg13_hv_nmos w=4u   l=2u
XMMO   SRCO   GATE   VSS  VSS  sg13_hv_nmos w=4u   l=4u
XMCS   IB_SF  IREF   SRCS VSS  sg13_hv_nmos w=8u   l=2u  ng=2
XMMS   SRCS   GATE   VSS  VSS  sg13_hv_nmos w=8u   l=4u  ng=2
XMCB   IB_BUF IREF   SRCB VSS  sg13_hv_nmos w=4u   l=2u
XMMB   SRCB   GATE   VSS  VSS  sg13_hv_nmos w=4u   l=4u

* ------------------------------------------------------------------ estimated wire loads
CWIREF IREF   VSS    5f
CWGATE GATE   VSS    5f
* ------------------------------------------------------------------

.ends bias
