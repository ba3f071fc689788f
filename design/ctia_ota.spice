* ------------------------------------------------------------------------------
* ctia_ota.spice
* Folded-cascode integrator amplifier
* ------------------------------------------------------------------------------

.subckt ctia_ota VDD VSS INP INM OUT IB

* local master and cascode bias
* PMOS unit 4u/1u at 3.3 uA, master three units
XMMASTER IB   IB   VDD  VDD  sg13_hv_pmos w=12u  l=1u    ng=3
XMBN     VBNC IB   VDD  VDD  sg13_hv_pmos w=4u   l=1u    ng=1
XMBND    VBNC VBNC VSS  VSS  sg13_hv_nmos w=1u   l=3u    ng=1
XMBPS    VBPC VBNC VSS  VSS  sg13_hv_nmos w=1u   l=2u    ng=1
XMBPD    VBPC VBPC VDD  VDD  sg13_hv_pmos w=2u   l=2u    ng=1

* tail and input pair
* INP drains into the mirror side, so OUT follows INP.
XMTAIL   TAIL IB   VDD  VDD  sg13_hv_pmos w=48u  l=1u    ng=12
XMINP    FL   INP  TAIL TAIL sg13_hv_pmos w=36u  l=0.45u ng=4
XMINM    FR   INM  TAIL TAIL sg13_hv_pmos w=36u  l=0.45u ng=4
* gm 250 uS at 20 uA, Cin 41 fF
* Wide for gm near weak inversion, because in low-gain integration OUT's
* ramp current stands across gm at DET.

* cascoded NMOS mirror
* 30 uA each, long and wide for 0.15 V saturation and output resistance
XMNL     FL   MIRG VSS  VSS  sg13_hv_nmos w=60u  l=2u    ng=10
XMNR     FR   MIRG VSS  VSS  sg13_hv_nmos w=60u  l=2u    ng=10
XMNCL    MIRG VBNC FL   VSS  sg13_hv_nmos w=24u  l=1u    ng=4
XMNCR    OUT  VBNC FR   VSS  sg13_hv_nmos w=24u  l=1u    ng=4

* cascoded PMOS sources
* 10 uA each, OUT reaches 2.6 V at 3.0 V
XMPL     PCL  IB   VDD  VDD  sg13_hv_pmos w=12u  l=1u    ng=3
XMPR     PCR  IB   VDD  VDD  sg13_hv_pmos w=12u  l=1u    ng=3
XMPCL    MIRG VBPC PCL  VDD  sg13_hv_pmos w=24u  l=0.5u  ng=6
XMPCR    OUT  VBPC PCR  VDD  sg13_hv_pmos w=24u  l=0.5u  ng=6

.ends ctia_ota
