mux_step: buffer settling from channel to channel through the multiplexer
* ------------------------------------------------------------------------------
* mux_step.spice
* Buffer settling between consecutive channel reads
* ------------------------------------------------------------------------------

.include $ROOT/design/follower.spice
.include $ROOT/design/mux.spice

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

* The run starts from the operating point with the supplies up, leg 3 closed
* and the ADC switch closed, so that no node floats and no power-up is spent.
VSUP    vdd     0       dc {vdd}
VSUPD   vddd    0       dc {vddd}
IREF    vdd     iref    dc 10u
XBIAS   0       iref    bgate   bias_master
XBSF01  0       iref    bgate   ib_sf0  bias_output
XBSF02  0       iref    bgate   ib_sf0  bias_output
XBSF11  0       iref    bgate   ib_sf1  bias_output
XBSF12  0       iref    bgate   ib_sf1  bias_output
XBSF21  0       iref    bgate   ib_sf2  bias_output
XBSF22  0       iref    bgate   ib_sf2  bias_output
XBSF31  0       iref    bgate   ib_sf3  bias_output
XBSF32  0       iref    bgate   ib_sf3  bias_output
XBBUF   0       iref    bgate   ib      bias_output

* ------------------------------------------------------------------------------
* four SHOs from the cores' followers
* ------------------------------------------------------------------------------

* hold levels, frames A and B
* Channel 3 holds 1.8 V from the start, as the ADC last sampled it. Frame A
* reads 0.5, 1.8, 0.5 and 1.8 V, and the levels swap at 1.55 us while leg 3 is
* closed. Frame C repeats frame B and reads channel 0 alone, so that leg 0 also
* steps up while the ADC capacitor holds a dark channel 3.
VHOLD0  level0  0       pwl(0 0.5 1.55u 0.5 1.551u 1.8)
VHOLD1  level1  0       pwl(0 1.8 1.55u 1.8 1.551u 0.5)
VHOLD2  level2  0       pwl(0 0.5 1.55u 0.5 1.551u 1.8)
VHOLD3  level3  0       pwl(0 1.8 1.55u 1.8 1.551u 0.5)

RHOLD0  level0  hold0   10k
RHOLD1  level1  hold1   10k
RHOLD2  level2  hold2   10k
RHOLD3  level3  hold3   10k
CHOLD0  hold0   0       300f
CHOLD1  hold1   0       300f
CHOLD2  hold2   0       300f
CHOLD3  hold3   0       300f

XSF0    vdd     0       ib_sf0  hold0   sho0    follower
XSF1    vdd     0       ib_sf1  hold1   sho1    follower
XSF2    vdd     0       ib_sf2  hold2   sho2    follower
XSF3    vdd     0       ib_sf3  hold3   sho3    follower

CSHO0   sho0    0       30f
CSHO1   sho1    0       30f
CSHO2   sho2    0       30f
CSHO3   sho3    0       30f

* ------------------------------------------------------------------------------
* select and ADC sampling strobes
* ------------------------------------------------------------------------------

* Each read slot of the reset phase is stretched to 350 ns: leg k and the ADC
* switch close together, the ADC switch opens 50 ns before the leg, and the
* next leg closes 50 ns after. Leg 3 stays closed after each frame's last read,
* as in park. The ADC switch is closed at the start on channel 3 of the frame
* before A.
VSEL0   selsrc0 0       pwl(0 0
+                           0.20u 0 0.201u {vddd} 0.50u {vddd} 0.501u 0
+                           1.80u 0 1.801u {vddd} 2.10u {vddd} 2.101u 0
+                           3.20u 0 3.201u {vddd})
VSEL1   selsrc1 0       pwl(0 0
+                           0.55u 0 0.551u {vddd} 0.85u {vddd} 0.851u 0
+                           2.15u 0 2.151u {vddd} 2.45u {vddd} 2.451u 0)
VSEL2   selsrc2 0       pwl(0 0
+                           0.90u 0 0.901u {vddd} 1.20u {vddd} 1.201u 0
+                           2.50u 0 2.501u {vddd} 2.80u {vddd} 2.801u 0)
VSEL3   selsrc3 0       pwl(0 {vddd}
+                           0.15u {vddd} 0.151u 0
+                           1.25u 0 1.251u {vddd} 1.75u {vddd} 1.751u 0
+                           2.85u 0 2.851u {vddd} 3.15u {vddd} 3.151u 0)
VADC    adcsrc  0       pwl(0 {vddd}
+                           0.10u {vddd} 0.101u 0
+                           0.20u 0 0.201u {vddd} 0.45u {vddd} 0.451u 0
+                           0.55u 0 0.551u {vddd} 0.80u {vddd} 0.801u 0
+                           0.90u 0 0.901u {vddd} 1.15u {vddd} 1.151u 0
+                           1.25u 0 1.251u {vddd} 1.50u {vddd} 1.501u 0
+                           1.80u 0 1.801u {vddd} 2.05u {vddd} 2.051u 0
+                           2.15u 0 2.151u {vddd} 2.40u {vddd} 2.401u 0
+                           2.50u 0 2.501u {vddd} 2.75u {vddd} 2.751u 0
+                           2.85u 0 2.851u {vddd} 3.10u {vddd} 3.101u 0
+                           3.20u 0 3.201u {vddd})

RSEL0   selsrc0 selin0  1k
RSEL1   selsrc1 selin1  1k
RSEL2   selsrc2 selin2  1k
RSEL3   selsrc3 selin3  1k
RADC    adcsrc  adcin   1k

XSELB0  sel0    selin0  vddd    0       sg13g2_buf_1
XSELB1  sel1    selin1  vddd    0       sg13g2_buf_1
XSELB2  sel2    selin2  vddd    0       sg13g2_buf_1
XSELB3  sel3    selin3  vddd    0       sg13g2_buf_1
XADCB   adclg   adcin   vddd    0       sg13g2_buf_1
XADCL   vdd     0       vddd    adclg   sample  sampleb lvlshift

* ------------------------------------------------------------------------------
* multiplexer, buffer and ADC
* ------------------------------------------------------------------------------

XMUX    vdd     0       vddd    sho0    sho1    sho2    sho3    held
+       sel0    sel1    sel2    sel3    mux
XBUF    vdd     0       ib      held    vout    vout    buffer_ota

XSWN    vout    sample  adc     0       sg13_hv_nmos w=20u l=0.45u ng=2
XSWP    vout    sampleb adc     vdd     sg13_hv_pmos w=40u l=0.4u  ng=4
CADC    adc     0       10p

.csparam supply = {vdd}

.control
save adc sho0 sho1 sho2 sho3 xmux.rd0 xmux.rd1 xmux.rd2 xmux.rd3
tran 0.1n 3.45u 0 0.1n

* ------------------------------------------------------------------------------
* settling of each read
* ------------------------------------------------------------------------------

* Each read settles from its leg's edge to the ADC voltage 230 ns later,
* 20 ns before the ADC switch opens.
let half = supply/2
compose reads values 0.20u 0.55u 0.90u 1.25u 1.80u 2.15u 2.50u 2.85u 3.20u
set legs = ( 0 1 2 3 0 1 2 3 0 )
let settle = vector(9)
let error = vector(9)
let index = 0
foreach leg $legs
  let window = reads[index] - 20e-9
  meas tran start when v(xmux.rd$leg)=$&half rise=1 td=$&window
  let stop = start + 230e-9
  meas tran final find v(adc) at=$&stop
  let late = (abs(v(adc) - final) gt 1e-3) * (time ge start) * (time le stop)
  let settle[index] = vecmax(late*(time - start))*1e9
  meas tran own find v(sho$leg) at=$&stop
  let error[index] = abs(final - own)*1e3
  let index = index + 1
end

* frame A, dark and full steps
let settle_a0_ns = settle[0]
let settle_a1_ns = settle[1]
let settle_a2_ns = settle[2]
let settle_a3_ns = settle[3]
echo "settle_a0_ns = $&settle_a0_ns"
echo "settle_a1_ns = $&settle_a1_ns"
echo "settle_a2_ns = $&settle_a2_ns"
echo "settle_a3_ns = $&settle_a3_ns"

* frame B, full and dark steps
let settle_b0_ns = settle[4]
let settle_b1_ns = settle[5]
let settle_b2_ns = settle[6]
let settle_b3_ns = settle[7]
echo "settle_b0_ns = $&settle_b0_ns"
echo "settle_b1_ns = $&settle_b1_ns"
echo "settle_b2_ns = $&settle_b2_ns"
echo "settle_b3_ns = $&settle_b3_ns"

* frame C, leg 0 after a held dark channel 3
let settle_c0_ns = settle[8]
echo "settle_c0_ns = $&settle_c0_ns"

let settle_ns = vecmax(settle)
echo "settle_ns = $&settle_ns"

* ------------------------------------------------------------------------------
* each read against its own SHO
* ------------------------------------------------------------------------------

* A leg that conducts while open, or closes with another, mixes two SHOs at the
* buffer's input, and that read can still settle fast to its wrong level.
let read_error_mv = vecmax(error)
echo "read_error_mv = $&read_error_mv"
.endc

.end
