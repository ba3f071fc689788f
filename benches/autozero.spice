Detector bias error after auto-zero
* ------------------------------------------------------------------------------
* autozero.spice
* Detector bias error after auto-zero
* ------------------------------------------------------------------------------

* frame origin, dark
.param t0=0.3u cyc=100n edge=1n

* ------------------------------------------------------------ supplies and bias
VDD      vdd    0 pwl(0 0 200n {vdd})
VDDD     vddd   0 pwl(0 0 200n {vddd})
VREF     vref_s 0 dc 0.5
RVREF    vref_s vref 100
IREF     vdd    iref pwl(0 0 200n 10u)
XBIAS    0 iref bgate bias_master
XBOTA    0 iref bgate ib_ota bias_output
XBSF1    0 iref bgate ib_sf  bias_output
XBSF2    0 iref bgate ib_sf  bias_output

* ------------------------------------------------------------ strobes at VDDD
* Auto-zero, clamp and load start high, as the sequencer holds them in its reset.
VAZ      az_s   0 pwl(0 0 200n {vddd} {t0+16*cyc} {vddd} {t0+16*cyc+edge} 0)
VCLP     clp_s  0 pwl(0 0 200n {vddd} {t0+17*cyc} {vddd} {t0+17*cyc+edge} 0)
VLOAD    load_s 0 pwl(0 0 200n {vddd} {t0+24*cyc} {vddd} {t0+24*cyc+edge} 0)
VRST     rst_s  0 pwl(0 0 {t0+16.5*cyc} 0 {t0+16.5*cyc+edge} {vddd} {t0+20*cyc} {vddd} {t0+20*cyc+edge} 0)
VSMP     smp_s  0 pwl(0 0 {t0+3*cyc} 0 {t0+3*cyc+edge} {vddd})
VGAIN    gain_s 0 dc 0
RAZ      az_s   az_i   1k
RCLP     clp_s  clp_i  1k
RLOAD    load_s load_i 1k
RRST     rst_s  rst_i  1k
RSMP     smp_s  smp_i  1k
RGAIN    gain_s gain_i 1k

* ------------------------------------------------------------ level shifters
XLRST    vdd 0 vddd rst_i  rst  rstb  lvlshift
XLAZ     vdd 0 vddd az_i   az   azb   lvlshift
XLCLP    vdd 0 vddd clp_i  clp  clpb  lvlshift
XLLOAD   vdd 0 vddd load_i load loadb lvlshift
XLSMP    vdd 0 vddd smp_i  smp  smpb  lvlshift
XLGAIN   vdd 0 vddd gain_i gain gainb lvlshift

* ------------------------------------------------------------ core, detector, follower load
XCORE    vdd 0 vref vref det ib_ota ib_sf rst rstb az azb clp clpb
+        load loadb smp smpb gain gainb sho out inm hold ctia_core
CDET     det  0 100f
RDET     det  0 1e15
CSHO     sho  0 300f

.control
tran 0.5n 4u 0 5n uic
let out_offset = v(out)-v(vref)
let det_offset = v(det)-v(vref)

* stored offset, OUT against VREFA at the end of auto-zero
meas tran raw avg out_offset from=1.8u to=1.89u
let bias_error_raw_mv = raw*1000
echo "bias_error_raw_mv = $&bias_error_raw_mv"

* residue on DET once settled after reset release
meas tran residue avg det_offset from=3.5u to=3.9u
let bias_error_mv = residue*1000
echo "bias_error_mv = $&bias_error_mv"
.endc

.end
