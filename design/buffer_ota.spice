* ------------------------------------------------------------------------------
* buffer_ota.spice
* Rail-to-rail Miller amplifier into the ADC
* ------------------------------------------------------------------------------

.subckt buffer_ota VDD VSS IB INP INM OUT

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* master and NMOS reference
* The NMOS reference runs at 40 uA because NBIAS carries the 1.3 pF gate of
* the output sink. At 10 uA its diode took 17 ns to recover the kick of each
* step, which was the settling tail.
XMPM    IB      IB      VDD     VDD     sg13_hv_pmos w=5u    l=1u
XMPBN   NBIAS   IB      VDD     VDD     sg13_hv_pmos w=20u   l=1u  ng=4
XMNBN   NBIAS   NBIAS   VSS     VSS     sg13_hv_nmos w=10u   l=1u  ng=2

* cascode and switch gates, 10 uA each but CASO
* The output cascode gate CASO runs at 40 uA for the same reason as NBIAS,
* because each output step couples into it through the cascode's overlap.
XMPBC   CASN    IB      VDD     VDD     sg13_hv_pmos w=5u    l=1u
XMNBC   CASN    CASN    VSS     VSS     sg13_hv_nmos w=1u    l=2u
XMNBP   CASP    NBIAS   VSS     VSS     sg13_hv_nmos w=2.5u  l=1u
XMPBP   CASP    CASP    VDD     VDD     sg13_hv_pmos w=1.5u  l=1.6u
XMPBS   SWN     IB      VDD     VDD     sg13_hv_pmos w=5u    l=1u
XMNBS   SWN     SWN     VSS     VSS     sg13_hv_nmos w=1u    l=1.6u
XMNBQ   SWP     NBIAS   VSS     VSS     sg13_hv_nmos w=2.5u  l=1u
XMPBQ   SWP     SWP     VDD     VDD     sg13_hv_pmos w=1.5u  l=1u
XMPBO   CASO    IB      VDD     VDD     sg13_hv_pmos w=20u   l=1u  ng=4
XMNBO   CASO    CASO    VSS     VSS     sg13_hv_nmos w=4u    l=1.6u ng=2

* decoupling, about 0.5 pF each
* Bias nodes are decoupled because the gate-drain capacitance of the tails and
* cascodes kicks them on every 1.2 V step, and their 10 ns recovery lengthened
* the settling tail.
XMCN    VSS     NBIAS   VSS     VSS     sg13_hv_nmos w=10u   l=10u
XMCP    VDD     IB      VDD     VDD     sg13_hv_pmos w=10u   l=10u
XMCO    VSS     CASO    VSS     VSS     sg13_hv_nmos w=10u   l=10u
XMCCN   VSS     CASN    VSS     VSS     sg13_hv_nmos w=5u    l=10u
XMCCP   VDD     CASP    VDD     VDD     sg13_hv_pmos w=5u    l=10u

* ------------------------------------------------------------------------------
* input stage
* ------------------------------------------------------------------------------

* pairs
* Both pairs are narrow, in moderate inversion, so the unity-gain frequency
* moves less between corners. Wider pairs left 61 degrees at ss_cold where
* both conduct.

* NMOS pair, 50 uA tail
XMN1    FOLDB   INP     TAILN   VSS     sg13_hv_nmos w=7u    l=1u
XMN2    FOLDA   INM     TAILN   VSS     sg13_hv_nmos w=7u    l=1u
XMNT    TAILN   NBIAS   VSS     VSS     sg13_hv_nmos w=12.5u l=1u  ng=2

* PMOS pair, 50 uA tail
XMP1    SINKB   INP     TAILP   VDD     sg13_hv_pmos w=18u   l=1u  ng=3
XMP2    SINKA   INM     TAILP   VDD     sg13_hv_pmos w=18u   l=1u  ng=3
XMPT    TAILP   IB      VDD     VDD     sg13_hv_pmos w=25u   l=1u  ng=5

* tail switches
* Near its dead rail each pair loses its tail to a switch, and a 1:1 mirror
* adds that current to the other pair's tail, so the pair that works runs at
* 100 uA. This holds the loop gain within about 1.6 to 1 across the input range.
* The two switch thresholds must never overlap, because the two mirrors would
* then form a positive loop.
XMNSW   SWDN    SWN     TAILN   VSS     sg13_hv_nmos w=20u   l=1u  ng=2
XMPXD   SWDN    SWDN    VDD     VDD     sg13_hv_pmos w=25u   l=1u  ng=5
XMPXO   TAILP   SWDN    VDD     VDD     sg13_hv_pmos w=25u   l=1u  ng=5
XMPSW   SWDP    SWP     TAILP   VDD     sg13_hv_pmos w=60u   l=1u  ng=6
XMNXD   SWDP    SWDP    VSS     VSS     sg13_hv_nmos w=12.5u l=1u  ng=2
XMNXO   TAILN   SWDP    VSS     VSS     sg13_hv_nmos w=12.5u l=1u  ng=2

* folded cascode, 110 uA sources
* The sources carry more than the 100 uA that one pair can take while slewing,
* so the cascodes never cut off.
XMPSA   FOLDA   IB      VDD     VDD     sg13_hv_pmos w=55u   l=1u  ng=11
XMPSB   FOLDB   IB      VDD     VDD     sg13_hv_pmos w=55u   l=1u  ng=11
XMPCA   MIRROR  CASP    FOLDA   VDD     sg13_hv_pmos w=20u   l=0.5u ng=2
XMPCB   STAGE1  CASP    FOLDB   VDD     sg13_hv_pmos w=20u   l=0.5u ng=2
XMNCA   MIRROR  CASN    SINKA   VSS     sg13_hv_nmos w=10u   l=0.5u ng=2
XMNCB   STAGE1  CASN    SINKB   VSS     sg13_hv_nmos w=10u   l=0.5u ng=2
XMNSA   SINKA   MIRROR  VSS     VSS     sg13_hv_nmos w=30u   l=1u  ng=4
XMNSB   SINKB   MIRROR  VSS     VSS     sg13_hv_nmos w=30u   l=1u  ng=4

* ------------------------------------------------------------------------------
* output stage, 1.1 mA class A
* ------------------------------------------------------------------------------

* wide for 1.1 mA at low overdrive, so VOUT reaches 2.8 V at 3.0 V
XMPO    OUT     STAGE1  VDD     VDD     sg13_hv_pmos w=242u  l=0.5u ng=22

* The sink is cascoded because the gate-drain capacitance of a bare sink
* coupled each output step into NBIAS and lengthened the settling tail.
XMNOC   OUT     CASO    SINKO   VSS     sg13_hv_nmos w=242u  l=0.5u ng=22
XMNO    SINKO   NBIAS   VSS     VSS     sg13_hv_nmos w=276u  l=1u  ng=23

* Miller compensation
* Rz is 2.9 kohm, far above 1/gm of the output device, so its zero lies below
* the second pole and adds the phase that holds 60 degrees where both pairs
* conduct. Cc is 1.1 pF.
XRZ     STAGE1  NULL    VSS     rppd w=1u l=11u
XCC     NULL    OUT     cap_cmim w=27u l=27u

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
CWINP   INP     VSS     10f
CWINM   INM     VSS     10f
CWST1   STAGE1  VSS     10f
CWOUT   OUT     VSS     50f

.ends buffer_ota
