* ------------------------------------------------------------------------------
* read_leg.spice
* Read transmission gate from SHO to the buffer
* ------------------------------------------------------------------------------

.subckt read_leg VDD VSS IN OUT RD RDB

* Small, because it only charges the buffer's input, and its injection lands there.
XMRN    IN      RD      OUT     VSS     sg13_hv_nmos w=2u    l=0.45u
XMRP    IN      RDB     OUT     VDD     sg13_hv_pmos w=4u    l=0.4u

.ends read_leg
