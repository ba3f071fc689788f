Biaxel four channels, an over-range frame in normal mode, then CDS frames at two lengths
* ------------------------------------------------------------------------------
* quad_cds.spice
* Four-channel variant in CDS mode and over range
* ------------------------------------------------------------------------------

.include $ROOT/design/sequencer_quad.spice
.include $ROOT/design/mux.spice
.include $ROOT/design/quad.spice
.include $ROOT/benches/adc_input.spice
.include $ROOT/benches/iref_source.spice

.model sequencer_quad_model d_cosim simulation="$ROOT/build/sequencer_quad_cosim.so" delay=10p

* ---------------------------------------------------------------- supplies
* VREF's source is the largest that the datasheet allows.
VDD   vdd   0 pwl(0 0 1u {vdd})
VDDD  vddd  0 pwl(0 0 1u {vddd})
XIREF vdd   0 iref iref_source
VREF  vref_source 0 0.5
RREF  vref_source vref 300
CREF  vref  0 100p

* ---------------------------------------------------------------- logic inputs
* The clock rises at 50.5 ns plus whole periods, and cycle 0 of frame 1 is the
* edge at 2.05 us. Frames start at 2.05, 5.05, 17.05, 29.05, 41.05, 45.15,
* 57.15, 69.15 and 73.25 us.
VCLK  clk_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
RCLK  clk_source clk 50
CCLK  clk 0 20f
VRSTN rstn 0 pwl(0 0 1.96u 0 1.961u {vddd})
VRUN  run  0 pwl(0 0 1u {vddd})
VLOW  low  0 0

* CDS and NINT move at least a microsecond away from the frame edges that
* latch them. High gain throughout, and CDS from frame 5.
VCDS  cds   0 pwl(0 0 40.05u 0 40.051u {vddd})

* NINT = 10 for frame 1, 100 for frames 2 to 4, 6 and 7, and 21 for frames
* 5, 8 and 9 (bits 3 and 1, 6, 5 and 2, or 4, 2 and 0). The dark CDS frame
* is the shortest, to save run time.
VN6   nint6 0 pwl(0 0 3.05u 0 3.051u {vddd} 30.05u {vddd} 30.051u 0
+ 42.05u 0 42.051u {vddd} 58.15u {vddd} 58.151u 0)
VN5   nint5 0 pwl(0 0 3.05u 0 3.051u {vddd} 30.05u {vddd} 30.051u 0
+ 42.05u 0 42.051u {vddd} 58.15u {vddd} 58.151u 0)
VN4   nint4 0 pwl(0 0 30.05u 0 30.051u {vddd} 42.05u {vddd} 42.051u 0
+ 58.15u 0 58.151u {vddd})
VN3   nint3 0 pwl(0 0 1u {vddd} 3.05u {vddd} 3.051u 0)
VN2   nint2 0 pwl(0 0 3.05u 0 3.051u {vddd})
VN1   nint1 0 pwl(0 0 1u {vddd} 3.05u {vddd} 3.051u 0)
VN0   nint0 0 pwl(0 0 30.05u 0 30.051u {vddd} 42.05u {vddd} 42.051u 0
+ 58.15u 0 58.151u {vddd})

* ---------------------------------------------------------------- detectors
* The currents move at cycle 10, while the clamps hold the detectors at VREF.
* Frames 1, 2, 4 and 5 are dark. Frame 3 puts 10 nA on channel 1 alone, frames
* 6 and 7 light every channel at two of 0.3 to 1.2 nA, and frame 8 lights
* every channel at 1.2 nA.
CDET0 det0 0 100f
RDET0 det0 0 1e15
IPH0  det0 0 pwl(0 0 46.14u 0 46.15u 0.3n 58.14u 0.3n 58.15u 0.9n
+ 70.14u 0.9n 70.15u 1.2n)
CDET1 det1 0 100f
RDET1 det1 0 1e15
IPH1  det1 0 pwl(0 0 18.04u 0 18.05u 10n 30.04u 10n 30.05u 0
+ 46.14u 0 46.15u 0.6n 58.14u 0.6n 58.15u 1.2n)
CDET2 det2 0 100f
RDET2 det2 0 1e15
IPH2  det2 0 pwl(0 0 46.14u 0 46.15u 0.9n 58.14u 0.9n 58.15u 0.3n
+ 70.14u 0.3n 70.15u 1.2n)
CDET3 det3 0 100f
RDET3 det3 0 1e15
IPH3  det3 0 pwl(0 0 46.14u 0 46.15u 1.2n 58.14u 1.2n 58.15u 0.6n
+ 70.14u 0.6n 70.15u 1.2n)

* ---------------------------------------------------------------- step limit
* The reads of frames 2 to 4 are stepped at 2 ns or less, because with the
* whole-channel tolerances and 10 ns steps the read after the over-range
* channel came out 1.3 mV (tt) to 3.4 mV (ff_hot) high as the buffer left
* its top rail, against 0.3 mV with 2 ns steps. Each source puts a corner
* every 2 ns from the first leg to the last sample of the frame's reads.
VSTEP3 step3 0 pulse(0 0.1 17.14u 2n 2n 2n 8n 90)
VSTEP4 step4 0 pulse(0 0.1 29.14u 2n 2n 2n 8n 90)
VSTEP5 step5 0 pulse(0 0.1 41.14u 2n 2n 2n 8n 90)
RSTEP3 step3 0 1k
RSTEP4 step4 0 1k
RSTEP5 step5 0 1k

* ---------------------------------------------------------------- variant
XQUAD vdd 0 vddd iref vref det0 det1 det2 det3 clk rstn run low cds
+ low low low low low low low low low nint6 nint5 nint4 nint3 nint2 nint1 nint0
+ vout adc_sample adc_channel1 adc_channel0 adc_baseline quad

* ---------------------------------------------------------------- ADC input
XADC    vdd 0 vddd vout adc_sample adc_cap adc_input
CLAB1   adc_channel1 0 20f
CLAB0   adc_channel0 0 20f

* ADC_BASELINE is left unloaded, as in the quad bench.

.csparam logic = {vddd}

.control
save v(vout) v(adc_cap) v(adc_sample) v(adc_channel1) v(adc_channel0) v(adc_baseline)
save v(xquad.sho0) v(xquad.sho1) v(xquad.sho2) v(xquad.sho3)
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, so the
* default is restored, with reltol of 1e-3 as in the whole-channel benches.
set xtrtol=7
option reltol=1e-3
tran 1n 74.15u 0 10n uic

* ---------------------------------------------------------------- reads
* Twelve groups of four reads in time order, each a frame's signals (0) or
* baselines (1). Frames 1 to 4 run in normal mode, frames 5 to 8 in CDS mode.
compose group_frame values 1 2 3 4 5 5 6 6 7 7 8 8
compose group_kind  values 0 0 0 0 1 0 1 0 1 0 1 0
compose currents values 0 0 0 0 0 0 0 0 0 10e-9 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0.3e-9 0.6e-9 0.9e-9 1.2e-9 0.3e-9 0.6e-9 0.9e-9 1.2e-9
+ 0.9e-9 1.2e-9 0.3e-9 0.6e-9 0.9e-9 1.2e-9 0.3e-9 0.6e-9
+ 1.2e-9 1.2e-9 1.2e-9 1.2e-9 1.2e-9 1.2e-9 1.2e-9 1.2e-9

* Each read is taken at the fall of its ADC_SAMPLE pulse, and the channel and
* baseline labels at both edges. The ADC voltage is interpolated from the
* waveform, because meas keeps seven digits.
set numdgt=9
echo "reads = 48" > readings.txt
let half = logic/2
let read = 1
let group = 0
while group < 12
  let frame = group_frame[group]
  let kind = group_kind[group]
  let channel = 0
  while channel <= 3
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(adc_sample)=$&half rise=$&read
    meas tran t_fall when v(adc_sample)=$&half fall=$&read
    meas tran rise_label1 find v(adc_channel1) at=$&t_rise
    meas tran rise_label0 find v(adc_channel0) at=$&t_rise
    meas tran rise_flag find v(adc_baseline) at=$&t_rise
    meas tran fall_label1 find v(adc_channel1) at=$&t_fall
    meas tran fall_label0 find v(adc_channel0) at=$&t_fall
    meas tran fall_flag find v(adc_baseline) at=$&t_fall
    let sample_time = t_fall
    let current = currents[read - 1]
    let after = floor(mean(time lt t_fall) * length(time) + 0.5)
    let before = after - 1
    let share = (t_fall - time[before]) / (time[after] - time[before])
    let adc = v(adc_cap)[before] + share * (v(adc_cap)[after] - v(adc_cap)[before])
    let rise_channel = 2*(rise_label1 gt half) + (rise_label0 gt half)
    let fall_channel = 2*(fall_label1 gt half) + (fall_label0 gt half)
    let rise_baseline = rise_flag gt half
    let fall_baseline = fall_flag gt half
    echo "read $&read frame $&frame kind $&kind channel $&channel" >> readings.txt
    print sample_time current adc >> readings.txt
    print rise_channel fall_channel rise_baseline fall_baseline >> readings.txt
    let channel = channel + 1
    let read = read + 1
  end
  let group = group + 1
end

* A pulse beyond the 48 expected is counted here, since no read is taken of it.
let high = v(adc_sample) gt half
let points = length(high)
let last = points - 1
let before = points - 2
let rises = (high[1,last] - high[0,before]) gt 0.5
let pulses = mean(rises) * length(rises)
print pulses >> readings.txt
.endc
.end
