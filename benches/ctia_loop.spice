CTIA loop gain in eight states
* ------------------------------------------------------------------------------
* ctia_loop.spice
* Integrator loop gain and phase margin
* ------------------------------------------------------------------------------

* The bias block is read here too, because the core's own configuration has
* the core as its only cell.
.include $ROOT/design/bias_master.spice
.include $ROOT/design/bias_output.spice

.param s_rst=0 s_az=1 s_clp=1 s_load=1 s_smp=0 s_gain=0 out_level=0

* ------------------------------------------------------------ supplies and bias
VDD      vdd  0    dc {vdd} pwl(0 0 200n {vdd})
VREF     vref_s 0  dc 0.5
RVREF    vref_s vref 100
VREFA    vrefa_s 0 dc 0.5 ac 1
RVREFA   vrefa_s vrefa 100
IREF     vdd  iref dc 10u pwl(0 0 200n 10u)
XBIAS    0 iref bgate bias_master
XBOTA    0 iref bgate ib_ota bias_output
XBSF1    0 iref bgate ib_sf  bias_output
XBSF2    0 iref bgate ib_sf  bias_output

* ------------------------------------------------------------ strobes, static at VDD swing
VRST     rst_s   0 dc {s_rst*vdd}
VRSTB    rstb_s  0 dc {(1-s_rst)*vdd}
VAZ      az_s    0 dc {s_az*vdd}
VAZB     azb_s   0 dc {(1-s_az)*vdd}
VCLP     clp_s   0 dc {s_clp*vdd}
VCLPB    clpb_s  0 dc {(1-s_clp)*vdd}
VLOAD    load_s  0 dc {s_load*vdd}
VLOADB   loadb_s 0 dc {(1-s_load)*vdd}
VSMP     smp_s   0 dc {s_smp*vdd}
VSMPB    smpb_s  0 dc {(1-s_smp)*vdd}
VGAIN    gain_s  0 dc {s_gain*vdd}
VGAINB   gainb_s 0 dc {(1-s_gain)*vdd}
RRST     rst_s   rst   1k
RRSTB    rstb_s  rstb  1k
RAZ      az_s    az    1k
RAZB     azb_s   azb   1k
RCLP     clp_s   clp   1k
RCLPB    clpb_s  clpb  1k
RLOAD    load_s  load  1k
RLOADB   loadb_s loadb 1k
RSMP     smp_s   smp   1k
RSMPB    smpb_s  smpb  1k
RGAIN    gain_s  gain  1k
RGAINB   gainb_s gainb 1k

* ------------------------------------------------------------ core and its loads
XCORE    vdd 0 vref vrefa det ib_ota ib_sf rst rstb az azb clp clpb
+        load loadb smp smpb gain gainb sho out inm hold ctia_core
CDET     det  0    100f
RDET     det  0    1e15
CSHO     sho  0    300f

* loop gain
* VREFA carries the test signal. INM returns only through OUT, so the loop gain
* is v(INM)/(v(VREFA)-v(INM)) with no element inside the core.

* DC paths for reset and integration
* With S_az open, C_az is the only link from DET to INM, so the operating point
* would rail OUT. Noiseless resistors set OUT at INM plus out_level and hold DET
* at VREF. They are 1 Gohm rather than 1 Tohm, because with 1 Tohm the operating
* point fails and its transient fallback cannot settle; their corner lies below
* 200 Hz, far under every unity-gain frequency.
RHOLDO   out   level  1e9 noisy=0
VLEVEL   level inm    dc {out_level}
RHOLDD   det   vref   1e9 noisy=0

* HOLD floats before sample rises, and the operating point does not converge
* with it floating, so a noiseless 1 Gohm gives it a DC level.
RHOLDH   hold  vref   1e9 noisy=0

.control
* The loop states, one column each, in this order:
*   az       auto-zero before sample rises
*   azch     auto-zero with Ch
*   reset    reset, high gain
*   hg       high-gain integration
*   bare     high gain with neither Ch nor C_rl: a CDS frame from the
*            baseline sample at c = 8 until sample rises again, and every
*            high-gain frame between cycle 0 and 0.5
*   lg_load  low-gain integration before load falls at c = 4, and through
*            short frames
*   lg       low-gain integration
*   lg_bare  low gain with neither Ch nor C_rl: every low-gain frame between
*            cycle 0 and 0.5, and a low-gain CDS frame from the baseline
*            sample until sample rises again
compose rst_of   values 0 0 1 0   0   0   0   0
compose az_of    values 1 1 0 0   0   0   0   0
compose clp_of   values 1 1 0 0   0   0   0   0
compose load_of  values 1 1 1 0   0   1   0   0
compose smp_of   values 0 1 1 1   0   1   1   0
compose gain_of  values 0 0 0 0   0   1   1   1
compose level_of values 0 0 0 0.5 0.5 0.5 0.5 0.5

* A failed measure keeps its old value, so each starts from a margin of 0.
let k = 0
let pm_deg = 360
foreach state az azch reset hg bare lg_load lg lg_bare
  let value = rst_of[k]
  alterparam s_rst=$&value
  let value = az_of[k]
  alterparam s_az=$&value
  let value = clp_of[k]
  alterparam s_clp=$&value
  let value = load_of[k]
  alterparam s_load=$&value
  let value = smp_of[k]
  alterparam s_smp=$&value
  let value = gain_of[k]
  alterparam s_gain=$&value
  let value = level_of[k]
  alterparam out_level=$&value
  reset
  ac dec 40 10 1g
  let t = v(inm)/(v(vrefa)-v(inm))
  let tmag = abs(t)
  let tphase = 180/PI*cph(t)
  let ugf_{$state} = 0
  let phase_{$state} = -180
  meas ac ugf_{$state} when tmag=1
  meas ac phase_{$state} find tphase when tmag=1
  let ugf_mhz = ugf_{$state}/1e6
  let pm = 180 + phase_{$state}
  echo "pm_{$state}_deg = $&pm"
  echo "ugf_{$state}_mhz = $&ugf_mhz"
  if pm < pm_deg
    let pm_deg = pm
  end
  let k = k + 1
end
echo "pm_deg = $&pm_deg"

* power-up from zero in auto-zero with Ch
alterparam s_rst=0
alterparam s_az=1
alterparam s_clp=1
alterparam s_load=1
alterparam s_smp=1
alterparam s_gain=0
alterparam out_level=0
reset
tran 1n 1u uic
meas tran powerup_out_v find v(out) at=1u
.endc

.end
