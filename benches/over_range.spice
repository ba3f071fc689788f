over_range: buffer recovery from an over-range channel through the multiplexer
* ------------------------------------------------------------------------------
* over_range.spice
* Reads after a clipped channel, from held levels
* ------------------------------------------------------------------------------

.include $ROOT/design/follower.spice
.include $ROOT/design/mux.spice
.include $ROOT/benches/adc_input.spice

* ---------------------------------------------------------------- supplies and bias
* The run starts from the operating point with leg 3 closed, as in park.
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

* ---------------------------------------------------------------- held levels
* Every channel holds a dark 0.5 V. Channel 1 holds the supply in frame B, as
* a core whose OUT has clipped, so that its follower clips too. Frames A and C
* are all dark. The dark holds are fed through 1 Gohm, so that a kick through
* a follower's gate stays on its hold capacitor as in the core.
VHOLD0  level0  0       dc 0.5
VHOLD1  level1  0       pwl(0 0.5 1.0u 0.5 1.01u {vdd} 2.0u {vdd} 2.01u 0.5)
VHOLD2  level2  0       dc 0.5
VHOLD3  level3  0       dc 0.5

RHOLD0  level0  hold0   1G
RHOLD1  level1  hold1   10k
RHOLD2  level2  hold2   1G
RHOLD3  level3  hold3   1G
CHOLD0  hold0   0       300f
CHOLD1  hold1   0       300f
CHOLD2  hold2   0       300f
CHOLD3  hold3   0       300f

XSF0    vdd     0       ib_sf0  hold0   sho0    follower
XSF1    vdd     0       ib_sf1  hold1   sho1    follower
XSF2    vdd     0       ib_sf2  hold2   sho2    follower
XSF3    vdd     0       ib_sf3  hold3   sho3    follower

* Own 30 fF and the 30 fF wire to the multiplexer
CSHO0   sho0    0       60f
CSHO1   sho1    0       60f
CSHO2   sho2    0       60f
CSHO3   sho3    0       60f

* ---------------------------------------------------------------- select and ADC strobes
* Frames start at 0.1, 1.1 and 2.1 us with 100 ns cycles. Leg k and the ADC
* switch close at cycle 1 + 2k, the ADC switch opens at 2 + 2k and leg k at
* 2.5 + 2k. Leg 3 stays closed until cycle 0.5 of the next frame.
VSEL0   selsrc0 0       pwl(0 0
+                           0.20u 0 0.201u {vddd} 0.35u {vddd} 0.351u 0
+                           1.20u 0 1.201u {vddd} 1.35u {vddd} 1.351u 0
+                           2.20u 0 2.201u {vddd} 2.35u {vddd} 2.351u 0)
VSEL1   selsrc1 0       pwl(0 0
+                           0.40u 0 0.401u {vddd} 0.55u {vddd} 0.551u 0
+                           1.40u 0 1.401u {vddd} 1.55u {vddd} 1.551u 0
+                           2.40u 0 2.401u {vddd} 2.55u {vddd} 2.551u 0)
VSEL2   selsrc2 0       pwl(0 0
+                           0.60u 0 0.601u {vddd} 0.75u {vddd} 0.751u 0
+                           1.60u 0 1.601u {vddd} 1.75u {vddd} 1.751u 0
+                           2.60u 0 2.601u {vddd} 2.75u {vddd} 2.751u 0)
VSEL3   selsrc3 0       pwl(0 {vddd}
+                           0.15u {vddd} 0.151u 0
+                           0.80u 0 0.801u {vddd} 1.15u {vddd} 1.151u 0
+                           1.80u 0 1.801u {vddd} 2.15u {vddd} 2.151u 0
+                           2.80u 0 2.801u {vddd})
VADC    adcsrc  0       pwl(0 0
+                           0.20u 0 0.201u {vddd} 0.30u {vddd} 0.301u 0
+                           0.40u 0 0.401u {vddd} 0.50u {vddd} 0.501u 0
+                           0.60u 0 0.601u {vddd} 0.70u {vddd} 0.701u 0
+                           0.80u 0 0.801u {vddd} 0.90u {vddd} 0.901u 0
+                           1.20u 0 1.201u {vddd} 1.30u {vddd} 1.301u 0
+                           1.40u 0 1.401u {vddd} 1.50u {vddd} 1.501u 0
+                           1.60u 0 1.601u {vddd} 1.70u {vddd} 1.701u 0
+                           1.80u 0 1.801u {vddd} 1.90u {vddd} 1.901u 0
+                           2.20u 0 2.201u {vddd} 2.30u {vddd} 2.301u 0
+                           2.40u 0 2.401u {vddd} 2.50u {vddd} 2.501u 0
+                           2.60u 0 2.601u {vddd} 2.70u {vddd} 2.701u 0
+                           2.80u 0 2.801u {vddd} 2.90u {vddd} 2.901u 0)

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

* ---------------------------------------------------------------- multiplexer, buffer and ADC
XMUX    vdd     0       vddd    sho0    sho1    sho2    sho3    held
+       sel0    sel1    sel2    sel3    mux
XBUF    vdd     0       ib      held    vout    vout    buffer_ota
CWOUT   vout    0       60f
XADC    vdd     0       vddd    vout    adclg   adc     adc_input

.csparam logic = {vddd}

.control
* The buffer's recovery from its top rail needs steps of 1 ns or less, and a
* coarser step leaves the next read millivolts high.
save adc adclg vout held sho1 sho2 hold2 xbuf.stage1
tran 0.1n 2.95u 0 0.1n

* ---------------------------------------------------------------- reads
* Each read is taken at the fall of its ADC strobe, twelve in all. The value
* is interpolated from the waveform, because meas keeps seven digits.
set numdgt=9
let half = logic/2
let reading = vector(12)
let index = 0
while index < 12
  let edge = index + 1
  meas tran t_read when v(adclg)=$&half fall=$&edge
  let after = floor(mean(time lt t_read) * length(time) + 0.5)
  let before = after - 1
  let share = (t_read - time[before]) / (time[after] - time[before])
  let reading[index] = v(adc)[before] + share * (v(adc)[after] - v(adc)[before])
  let index = index + 1
end

* ---------------------------------------------------------------- residue
* Dark reads of frames B and C against the same channel's in frame A
let clip_v = reading[5]
let residue_b0_mv = 1e3*(reading[4] - reading[0])
let residue_b2_mv = 1e3*(reading[6] - reading[2])
let residue_b3_mv = 1e3*(reading[7] - reading[3])
let residue_c0_mv = 1e3*(reading[8] - reading[0])
let residue_c1_mv = 1e3*(reading[9] - reading[1])
let residue_c2_mv = 1e3*(reading[10] - reading[2])
let residue_c3_mv = 1e3*(reading[11] - reading[3])
let residues = vector(7)
let residues[0] = abs(residue_b0_mv)
let residues[1] = abs(residue_b2_mv)
let residues[2] = abs(residue_b3_mv)
let residues[3] = abs(residue_c0_mv)
let residues[4] = abs(residue_c1_mv)
let residues[5] = abs(residue_c2_mv)
let residues[6] = abs(residue_c3_mv)
let residue_mv = vecmax(residues)
print clip_v residue_b0_mv residue_b2_mv residue_b3_mv
print residue_c0_mv residue_c1_mv residue_c2_mv residue_c3_mv residue_mv
.endc

.end
