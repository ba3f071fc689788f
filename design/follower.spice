* ------------------------------------------------------------------------------
* follower.spice
* PMOS source follower from the hold capacitor
* ------------------------------------------------------------------------------

.subckt follower VDD VSS IB IN OUT

* 10 uA from the IB_SF master at 1:2, enough to recharge SHO in about 20 ns
* after the read leg shares its charge. The source is wide for a low
* saturation voltage, and the follower for weak inversion, so SHO keeps its
* headroom with HOLD at 1.93 V at ss_cold.
XMSFM    IB   IB   VDD  VDD  sg13_hv_pmos w=120u l=1u    ng=12
XMSFS    OUT  IB   VDD  VDD  sg13_hv_pmos w=60u  l=1u    ng=6
XMSF     VSS  IN   OUT  OUT  sg13_hv_pmos w=40u  l=1u    ng=4

.ends follower
