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
* auto-zero before sample rises
alterparam s_rst=0
alterparam s_az=1
alterparam s_clp=1
alterparam s_load=1
alterparam s_smp=0
alterparam s_gain=0
alterparam out_level=0
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_az = 0
let phase_az = -180
meas ac ugf_az when tmag=1
meas ac phase_az find tphase when tmag=1
let pm_az_deg = 180 + phase_az
let ugf_az_mhz = ugf_az/1e6
echo "pm_az_deg = $&pm_az_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"
set pm_az = $&pm_az_deg

* auto-zero with Ch
alterparam s_rst=0
alterparam s_az=1
alterparam s_clp=1
alterparam s_load=1
alterparam s_smp=1
alterparam s_gain=0
alterparam out_level=0
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_azch = 0
let phase_azch = -180
meas ac ugf_azch when tmag=1
meas ac phase_azch find tphase when tmag=1
let pm_azch_deg = 180 + phase_azch
let ugf_azch_mhz = ugf_azch/1e6
echo "pm_azch_deg = $&pm_azch_deg"
echo "ugf_azch_mhz = $&ugf_azch_mhz"
set pm_azch = $&pm_azch_deg

* power-up from zero in auto-zero with Ch
tran 1n 1u uic
meas tran powerup_out_v find v(out) at=1u

* reset, high gain
alterparam s_rst=1
alterparam s_az=0
alterparam s_clp=0
alterparam s_load=1
alterparam s_smp=1
alterparam s_gain=0
alterparam out_level=0
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_reset = 0
let phase_reset = -180
meas ac ugf_reset when tmag=1
meas ac phase_reset find tphase when tmag=1
let pm_reset_deg = 180 + phase_reset
let ugf_reset_mhz = ugf_reset/1e6
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
set pm_reset = $&pm_reset_deg

* high-gain integration
alterparam s_rst=0
alterparam s_az=0
alterparam s_clp=0
alterparam s_load=0
alterparam s_smp=1
alterparam s_gain=0
alterparam out_level=0.5
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_hg = 0
let phase_hg = -180
meas ac ugf_hg when tmag=1
meas ac phase_hg find tphase when tmag=1
let pm_hg_deg = 180 + phase_hg
let ugf_hg_mhz = ugf_hg/1e6
echo "pm_hg_deg = $&pm_hg_deg"
echo "ugf_hg_mhz = $&ugf_hg_mhz"
set pm_hg = $&pm_hg_deg

* high-gain integration with neither Ch nor C_rl
* In CDS mode OUT runs so from the baseline sample at c = 8 until sample rises
* again, and every frame does between cycle 0 and 0.5.
alterparam s_rst=0
alterparam s_az=0
alterparam s_clp=0
alterparam s_load=0
alterparam s_smp=0
alterparam s_gain=0
alterparam out_level=0.5
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_bare = 0
let phase_bare = -180
meas ac ugf_bare when tmag=1
meas ac phase_bare find tphase when tmag=1
let pm_bare_deg = 180 + phase_bare
let ugf_bare_mhz = ugf_bare/1e6
echo "pm_bare_deg = $&pm_bare_deg"
echo "ugf_bare_mhz = $&ugf_bare_mhz"
set pm_bare = $&pm_bare_deg

* low-gain integration before load falls
* Load falls at c = 4 of the count, and short frames keep C_rl on OUT throughout.
alterparam s_rst=0
alterparam s_az=0
alterparam s_clp=0
alterparam s_load=1
alterparam s_smp=1
alterparam s_gain=1
alterparam out_level=0.5
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_lg_load = 0
let phase_lg_load = -180
meas ac ugf_lg_load when tmag=1
meas ac phase_lg_load find tphase when tmag=1
let pm_lg_load_deg = 180 + phase_lg_load
let ugf_lg_load_mhz = ugf_lg_load/1e6
echo "pm_lg_load_deg = $&pm_lg_load_deg"
echo "ugf_lg_load_mhz = $&ugf_lg_load_mhz"
set pm_lg_load = $&pm_lg_load_deg

* low-gain integration
alterparam s_rst=0
alterparam s_az=0
alterparam s_clp=0
alterparam s_load=0
alterparam s_smp=1
alterparam s_gain=1
alterparam out_level=0.5
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_lg = 0
let phase_lg = -180
meas ac ugf_lg when tmag=1
meas ac phase_lg find tphase when tmag=1
let pm_lg_deg = 180 + phase_lg
let ugf_lg_mhz = ugf_lg/1e6
echo "pm_lg_deg = $&pm_lg_deg"
echo "ugf_lg_mhz = $&ugf_lg_mhz"
set pm_lg = $&pm_lg_deg

* low gain with neither Ch nor C_rl
* Every low-gain frame runs so between cycle 0 and 0.5, and a low-gain CDS
* frame from the baseline sample until sample rises again.
alterparam s_rst=0
alterparam s_az=0
alterparam s_clp=0
alterparam s_load=0
alterparam s_smp=0
alterparam s_gain=1
alterparam out_level=0.5
reset
ac dec 40 10 1g
let t = v(inm)/(v(vrefa)-v(inm))
let tmag = abs(t)
let tphase = 180/PI*cph(t)
let ugf_lg_bare = 0
let phase_lg_bare = -180
meas ac ugf_lg_bare when tmag=1
meas ac phase_lg_bare find tphase when tmag=1
let pm_lg_bare_deg = 180 + phase_lg_bare
let ugf_lg_bare_mhz = ugf_lg_bare/1e6
echo "pm_lg_bare_deg = $&pm_lg_bare_deg"
echo "ugf_lg_bare_mhz = $&ugf_lg_bare_mhz"
set pm_lg_bare = $&pm_lg_bare_deg

* least margin
let pm_deg = $pm_az
if $pm_azch < pm_deg
  let pm_deg = $pm_azch
end
if $pm_reset < pm_deg
  let pm_deg = $pm_reset
end
if $pm_hg < pm_deg
  let pm_deg = $pm_hg
end
if $pm_lg_load < pm_deg
  let pm_deg = $pm_lg_load
end
if $pm_lg < pm_deg
  let pm_deg = $pm_lg
end
if $pm_bare < pm_deg
  let pm_deg = $pm_bare
end
if $pm_lg_bare < pm_deg
  let pm_deg = $pm_lg_bare
end
echo "pm_deg = $&pm_deg"
.endc

.end
