Detector settling after reset release
* ------------------------------------------------------------------------------
* reset.spice
* Detector node settling after reset release
* ------------------------------------------------------------------------------

* frame origin, photocurrent and gain
.param t0=0.3u cyc=100n edge=1n
.param iph=0 s_gain=0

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
VGAIN    gain_s 0 dc {s_gain*vddd}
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
IPH      det  0 dc {iph}
CSHO     sho  0 300f

.control
let trel = 2.3e-6

* high gain, dark and at full scale
* The last sample outside 1 mV after release marks the settling time, and a run
* that ends outside counts as unsettled up to its end. Lit runs are read to the
* end of integration at cycle 120 (NINT = 100), because OUT's ramp current and
* its swing from the auto-zero level stand at DET for the whole frame.
foreach current 0 1.2e-9
  alterparam iph = $current
  reset
  if $current = 0
    tran 0.5n 3.5u uic
  else
    tran 5n 12.3u uic
  end
  let err = abs(v(det)-v(vref))
  let outside = (err gt 1e-3) * (time gt trel)
  let tlast = vecmax(time * outside)
  let settle = (tlast - trel)*1e6
  if settle < 0
    let settle = 0
  end
  if $current = 0
    set settle_dark = $&settle
  else
    let late = time gt (trel + 1e-6)
    let late_mv = vecmax(err * late)*1e3
    set settle_lit = $&settle
    set error_lit = $&late_mv
  end
end

* low gain at half and full scale
alterparam s_gain = 1
foreach current 12e-9 24e-9
  alterparam iph = $current
  reset
  tran 5n 12.3u uic
  let err = abs(v(det)-v(vref))
  let outside = (err gt 1e-3) * (time gt trel)
  let tlast = vecmax(time * outside)
  let settle = (tlast - trel)*1e6
  if settle < 0
    let settle = 0
  end
  let late = time gt (trel + 1e-6)
  let late_mv = vecmax(err * late)*1e3
  if $current = 12e-9
    set settle_half = $&settle
    set error_half = $&late_mv
  else
    set settle_full = $&settle
    set error_full = $&late_mv
  end
end

let settle_dark_us = $settle_dark
let settle_lit_us = $settle_lit
let settle_low_half_us = $settle_half
let settle_low_full_us = $settle_full
let error_lit_mv = $error_lit
let error_low_half_mv = $error_half
let error_low_full_mv = $error_full
let settle_us = settle_dark_us
if settle_lit_us > settle_us
  let settle_us = settle_lit_us
end
if settle_low_half_us > settle_us
  let settle_us = settle_low_half_us
end
if settle_low_full_us > settle_us
  let settle_us = settle_low_full_us
end
echo "settle_dark_us = $&settle_dark_us"
echo "settle_lit_us = $&settle_lit_us"
echo "settle_low_half_us = $&settle_low_half_us"
echo "settle_low_full_us = $&settle_low_full_us"
echo "error_lit_mv = $&error_lit_mv"
echo "error_low_half_mv = $&error_low_half_mv"
echo "error_low_full_mv = $&error_low_full_mv"
echo "settle_us = $&settle_us"
.endc

.end
