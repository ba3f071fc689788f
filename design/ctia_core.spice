* ------------------------------------------------------------------------------
* ctia_core.spice
* Auto-zeroed CTIA core with snapshot hold
* ------------------------------------------------------------------------------

.include ctia_ota.spice
.include fb_bank.spice
.include follower.spice

.subckt ctia_core VDD VSS VREF VREFA DET IB_OTA IB_SF RST RSTB AZ AZB CLP CLPB
+ LOAD LOADB SMP SMPB GAIN GAINB SHO OUT INM HOLD

* ------------------------------------------------------------ integrator
XOTA     VDD  VSS  VREFA INM  OUT  IB_OTA ctia_ota
XBANK    DET  OUT  VREF  GAIN GAINB VSS   fb_bank

* offset storage, INM on the top plate
* 1 pF, so its kT/C is 64 uV and the 29 fF OTA input takes 3% of the signal
XCAZ     INM  DET  cap_cmim w=25.8u l=25.8u mm_ok=1

* clamp
* Minimum width keeps its junction on DET small. It only holds DET in auto-zero.
XSCLP    DET  CLP  VREF VSS  sg13_hv_nmos w=1u   l=0.45u ng=1

* ------------------------------------------------------------ auto-zero T-switch
* The INM device is kept small and carries a dummy on AZB, because its channel
* charge lands on C_az and shifts the detector bias. Both series devices open
* together, so the small middle node sends most of the charge to INM and the
* dummy is 0.865 times the switch, not half, which centres the residue at tt.
XSAZ1    INM  AZ   AZM  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XSAZ2    AZM  AZ   OUT  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1
* the OUT-side device is wider for a low on-resistance in the unity-gain loop
XSAZS    AZM  AZB  VREF VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XSAZD    INM  AZB  INM  VSS  sg13_hv_nmos w=0.865u l=0.45u ng=1

* ------------------------------------------------------------ reset T-switch and taper
* Minimum devices keep the island small. A few kohm on at 2.8 V of drive still
* puts their pole with the island far above the 10 MHz reset loop.
XSRST1   DET  GRST RSTM VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XSRST2   RSTM GRST OUT  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XSRSTS   RSTM GSH  VREF VSS  sg13_hv_nmos w=1u   l=0.45u ng=1

* taper current, 1.25 uA from the OTA master
XMTP     TBN  IB_OTA VDD VDD sg13_hv_pmos w=1.5u l=1u    ng=1
XMTD     TBN  TBN  VSS  VSS  sg13_hv_nmos w=1u   l=2u    ng=1
XMTS     TSK  TBN  VSS  VSS  sg13_hv_nmos w=1u   l=2u    ng=1

* gate ramp
* RSTB lifts GRST to VDD at once and releases it into the sink, which ramps
* it down in about 200 ns.
XMTU     GRST RSTB VDD  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XMTW     GRST RSTB TSK  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XCTAP    GRST VSS  cap_cmim w=7u   l=7u
* 75 fF, so 1.25 uA slews it by 3 V in about 200 ns

* shunt enable
* The inverter threshold is set well below the series turn-off, so the middle
* node reaches VREF only after DET has been let go.
XMSHP    GSH  GRST VDD  VDD  sg13_hv_pmos w=0.5u l=4u    ng=1
XMSHN    GSH  GRST VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1

* ------------------------------------------------------------ load capacitor
* C_rl 2 pF sets the unity-feedback loops near 10 MHz, and the wide gate keeps
* the switch pole above 30 MHz.
* C_rl is parked at VREF while it is off, so it returns to OUT without a kick.
XSRLN    OUT  LOAD  RL  VSS  sg13_hv_nmos w=8u   l=0.45u ng=2
XSRLP    OUT  LOADB RL  VDD  sg13_hv_pmos w=8u   l=0.4u  ng=2
XSRLK    RL   LOADB VREF VSS sg13_hv_nmos w=1u   l=0.45u ng=1
XCRL     RL   VSS  cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------ sample and hold
* Ch 0.3 pF keeps kT/Ch at 7 e- referred. S_sh is a transmission gate, so the
* charges of its two devices partly cancel.
XSSHN    OUT  SMP  HOLD VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XSSHP    OUT  SMPB HOLD VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XCH      HOLD VSS  cap_cmim w=14.1u l=14.1u

* ------------------------------------------------------------ source follower
XSF      VDD  VSS  IB_SF HOLD SHO follower

.ends ctia_core
