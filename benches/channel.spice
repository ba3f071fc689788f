Biaxel whole channel, photocurrents at high gain, a gain change, low gain, then CDS frames
* ------------------------------------------------------------------------------
* channel.spice
* Whole channel with the sequencer in the loop
* ------------------------------------------------------------------------------

.include $ROOT/design/sequencer.spice
.include $ROOT/design/channel.spice
.include $ROOT/benches/adc_input.spice
.include $ROOT/benches/iref_source.spice

.model sequencer_model d_cosim simulation="$ROOT/build/sequencer_cosim.so" delay=10p

* ---------------------------------------------------------------- supplies
VDD   vdd   0 pwl(0 0 1u {vdd})
VDDD  vddd  0 pwl(0 0 1u {vddd})
XIREF vdd   0 iref iref_source
VREF  vref_source 0 0.5
RREF  vref_source vref 100
CREF  vref  0 100p

* ---------------------------------------------------------------- logic inputs
* The clock rises at 50.5 ns plus whole periods. RSTN rises just before the edge
* at 2.05 us, which is therefore cycle 0 of the first frame.
VCLK  clk_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
RCLK  clk_source clk 50
CCLK  clk 0 20f
VRSTN rstn 0 pwl(0 0 1.96u 0 1.961u {vddd})
VRUN  run  0 pwl(0 0 1u {vddd})
VLOW  low  0 0
VHIGH high 0 pwl(0 0 1u {vddd})

* ---------------------------------------------------------------- detector
* Frames start at 2.05 us and last 12 us (20 reset cycles and NINT = 100). The
* current moves at cycle 10, while the clamp holds the detector at VREF.
* Frames 1 to 6 are high gain (power-up, dark, 0.3 to 1.2 nA). GAIN rises in the
* middle of the integration of frame 7 (0.6 nA), which must still read as high
* gain. Frames 8 to 10 are low gain (dark, 1.2 nA and 6 nA).
*
* Frame 11 is a dark low-gain frame at NINT = 4, read but not used. GAIN falls
* during it, because the gain select moves at the edge where sample falls and
* so disturbs the held sample of the frame before.
*
* Frames 12 to 20 are CDS frames at high gain, each read as a baseline at
* cycle 30 of the frame and a signal at cycle 2 of the next.
* Frame  Start      NINT  Current
*  12    124.45 us  100   dark
*  13    136.45 us  100   0.3 nA
*  14    148.45 us  100   0.6 nA
*  15    160.45 us  100   1.2 nA
*  16    172.45 us  100   dark, 2000 electrons from 174.70 to 174.80 us (c = 2.5 to 3.5)
*  17    184.45 us  100   10 nA
*  18    196.45 us  100   25 nA
*  19    208.45 us  100   dark
*  20    220.45 us   15   1.2 nA, signal read at 224.15 us
CDET  det 0 100f
RDET  det 0 1e15
IPH   det 0 pwl(0 0 27.04u 0 27.05u 0.3n 39.04u 0.3n 39.05u 0.6n
+ 51.04u 0.6n 51.05u 0.9n 63.04u 0.9n 63.05u 1.2n 75.04u 1.2n 75.05u 0.6n
+ 87.04u 0.6n 87.05u 0 99.04u 0 99.05u 1.2n 111.04u 1.2n 111.05u 6n
+ 123.04u 6n 123.05u 0 137.44u 0 137.45u 0.3n 149.44u 0.3n 149.45u 0.6n
+ 161.44u 0.6n 161.45u 1.2n 173.44u 1.2n 173.45u 0 185.44u 0 185.45u 10n
+ 197.44u 10n 197.45u 25n 209.44u 25n 209.45u 0 221.44u 0 221.45u 1.2n)
IPACKET det 0 pwl(0 0 174.70u 0 174.701u 3.2n 174.80u 3.2n 174.801u 0)

* ---------------------------------------------------------------- step limit
* The baseline and signal reads of the clean dark frame 12 and of the dark
* frame 19 after the 25 nA frame are stepped at 2 ns or less. With the
* whole-channel tolerances and 10 ns steps the read after a clipped signal
* carries the solver's error across the buffer's recovery from its top rail
* (doc/failures.rst). Each source puts a corner every 2 ns through one read.
VSTEP12B step12b 0 pulse(0 0.1 127.34u 2n 2n 2n 8n 15)
VSTEP12S step12s 0 pulse(0 0.1 136.54u 2n 2n 2n 8n 15)
VSTEP19B step19b 0 pulse(0 0.1 211.34u 2n 2n 2n 8n 15)
VSTEP19S step19s 0 pulse(0 0.1 220.54u 2n 2n 2n 8n 15)
RSTEP12B step12b 0 1k
RSTEP12S step12s 0 1k
RSTEP19B step19b 0 1k
RSTEP19S step19s 0 1k

* ---------------------------------------------------------------- gain and CDS pins
* GAIN falls and CDS rises between clock edges in the reset phase of frame 11,
* and both are latched at cycle 0 of frame 12 (124.45 us).
VGAIN gain_source 0 pwl(0 0 81.05u 0 81.051u {vddd} 123.02u {vddd} 123.021u 0)
RGAIN gain_source gain_pin 1k
CGAIN gain_pin 0 20f
VCDS  cds_source 0 pwl(0 0 123.02u 0 123.021u {vddd})
RCDS  cds_source cds_pin 1k
CCDS  cds_pin 0 20f

* ---------------------------------------------------------------- NINT pins
* NINT is 100 (bits 6, 5 and 2) for frames 1 to 10 and 12 to 19, 4 (bit 2)
* for frame 11 and 15 (bits 3 to 0) for frame 20. Each value is set between
* clock edges in the frame before. Bit 2 stays on the high node.
VNINT6 nint6_source 0 pwl(0 0 1u {vddd} 121.02u {vddd} 121.021u 0 123.02u 0 123.021u {vddd}
+ 214.02u {vddd} 214.021u 0)
VNINT5 nint5_source 0 pwl(0 0 1u {vddd} 121.02u {vddd} 121.021u 0 123.02u 0 123.021u {vddd}
+ 214.02u {vddd} 214.021u 0)
VNINT3 nint3_source 0 pwl(0 0 214.02u 0 214.021u {vddd})
VNINT1 nint1_source 0 pwl(0 0 214.02u 0 214.021u {vddd})
VNINT0 nint0_source 0 pwl(0 0 214.02u 0 214.021u {vddd})
RNINT6 nint6_source nint6 1k
RNINT5 nint5_source nint5 1k
RNINT3 nint3_source nint3 1k
RNINT1 nint1_source nint1 1k
RNINT0 nint0_source nint0 1k
CNINT6 nint6 0 20f
CNINT5 nint5 0 20f
CNINT3 nint3 0 20f
CNINT1 nint1 0 20f
CNINT0 nint0 0 20f

* ---------------------------------------------------------------- channel
XCHAN vdd 0 vddd iref vref det clk rstn run gain_pin cds_pin
+ low low low low low low low low low nint6 nint5 low nint3 high nint1 nint0
+ vout adc_sample adc_baseline channel

* ---------------------------------------------------------------- ADC input
XADC    vdd 0 vddd vout adc_sample adc_cap adc_input

.control
save v(vout) v(adc_cap) v(xchan.sho) v(xchan.out) v(adc_sample) i(vdd) v(det) v(xchan.rst)
save v(xchan.az) v(xchan.clp) v(xchan.load) v(xchan.smp) v(xchan.rd)
save v(adc_baseline) v(vdd) v(vddd)
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, which
* costs half again as many time points, so the default is restored. With
* reltol of 1e-3 as well, no figure of this bench moves by a tenth of its
* margin at any corner.
set xtrtol=7
option reltol=1e-3
tran 1n 224.4u 0 10n uic

* wrdata and print keep numdgt + 1 digits, while echo keeps six. meas keeps
* seven, so readings are interpolated between time points instead, at the
* instant that meas finds, and a reading stays -1 where that failed.
set numdgt=9
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- readings
let current = vector(11)
let current[1] = 0
let current[2] = 0
let current[3] = 0.3e-9
let current[4] = 0.6e-9
let current[5] = 0.9e-9
let current[6] = 1.2e-9
let current[7] = 0.6e-9
let current[8] = 0
let current[9] = 1.2e-9
let current[10] = 6e-9
let frame_time = vector(10)
let frame_adc = vector(10)
let frame_sho = vector(10)
let k = 1
while k <= 10
  let t_sample = -1
  let v_adc = -1
  let v_sho = -1
  meas tran t_sample when v(adc_sample)=0.5 fall=$&k
  if t_sample > 0
    let after = floor(mean(time lt t_sample) * length(time) + 0.5)
    let before = after - 1
    let share = (t_sample - time[before]) / (time[after] - time[before])
    let v_adc = v(adc_cap)[before] + share * (v(adc_cap)[after] - v(adc_cap)[before])
    let v_sho = v(xchan.sho)[before] + share * (v(xchan.sho)[after] - v(xchan.sho)[before])
  end
  let frame_time[k-1] = t_sample
  let frame_adc[k-1] = v_adc
  let frame_sho[k-1] = v_sho
  let k = k + 1
end
echo "tint = 10e-6" > readings.txt
setplot new
let frame = vector(10) + 1
let time = tran1.frame_time
let current = tran1.current[1,10]
let adc = tran1.frame_adc
let sho = tran1.frame_sho
setscale frame
set appendwrite
wrdata readings.txt time current adc sho
unset appendwrite
setplot tran1

* ---------------------------------------------------------------- CDS readings
* ADC_SAMPLE pulses 12 to 29 read frames 12 to 20, baseline first. The label
* is ADC_BASELINE at either edge of each pulse.
let cds_current = vector(9) * 0
let cds_current[1] = 0.3e-9
let cds_current[2] = 0.6e-9
let cds_current[3] = 1.2e-9
let cds_current[5] = 10e-9
let cds_current[6] = 25e-9
let cds_current[8] = 1.2e-9
let cds_charge = vector(9) * 0
let cds_charge[4] = 3.2e-16
let cds_nint = vector(9) * 0 + 100
let cds_nint[8] = 15
meas tran vdd_level avg v(vdd) from=124.45u to=224.15u
meas tran vddd_level avg v(vddd) from=124.45u to=224.15u
let half = vddd_level / 2

let pulse_frame = vector(18)
let pulse_current = vector(18)
let pulse_charge = vector(18)
let pulse_nint = vector(18)
let pulse_rise = vector(18)
let pulse_fall = vector(18)
let pulse_rise_label = vector(18)
let pulse_fall_label = vector(18)
let pulse_adc = vector(18)
let pulse_sho = vector(18)
let p = 0
while p < 18
  let n = p + 12
  let f = floor(p / 2)
  let t_rise = -1
  let t_fall = -1
  let label_rise = -1
  let label_fall = -1
  let v_adc = -1
  let v_sho = -1
  meas tran t_rise when v(adc_sample)=$&half rise=$&n
  meas tran t_fall when v(adc_sample)=$&half fall=$&n
  if t_rise > 0
    let after = floor(mean(time lt t_rise) * length(time) + 0.5)
    let before = after - 1
    let share = (t_rise - time[before]) / (time[after] - time[before])
    let label_rise = v(adc_baseline)[before] + share * (v(adc_baseline)[after] - v(adc_baseline)[before])
  end
  if t_fall > 0
    let after = floor(mean(time lt t_fall) * length(time) + 0.5)
    let before = after - 1
    let share = (t_fall - time[before]) / (time[after] - time[before])
    let label_fall = v(adc_baseline)[before] + share * (v(adc_baseline)[after] - v(adc_baseline)[before])
    let v_adc = v(adc_cap)[before] + share * (v(adc_cap)[after] - v(adc_cap)[before])
    let v_sho = v(xchan.sho)[before] + share * (v(xchan.sho)[after] - v(xchan.sho)[before])
  end
  let pulse_frame[p] = f + 12
  let pulse_current[p] = cds_current[f]
  let pulse_charge[p] = cds_charge[f]
  let pulse_nint[p] = cds_nint[f]
  let pulse_rise[p] = t_rise
  let pulse_fall[p] = t_fall
  let pulse_rise_label[p] = label_rise
  let pulse_fall_label[p] = label_fall
  let pulse_adc[p] = v_adc
  let pulse_sho[p] = v_sho
  let p = p + 1
end
print vdd_level > cds_readings.txt
print vddd_level >> cds_readings.txt
setplot new
let pulse = vector(18) + 12
let frame = tran1.pulse_frame
let current = tran1.pulse_current
let charge = tran1.pulse_charge
let nint = tran1.pulse_nint
let rise = tran1.pulse_rise
let fall = tran1.pulse_fall
let rise_label = tran1.pulse_rise_label
let fall_label = tran1.pulse_fall_label
let adc = tran1.pulse_adc
let sho = tran1.pulse_sho
setscale pulse
set appendwrite
wrdata cds_readings.txt frame current charge nint rise fall rise_label fall_label adc sho
unset appendwrite
setplot tran1

* ---------------------------------------------------------------- supply current
meas tran supply_avg avg i(vdd) from=62.05u to=74.05u
let supply_ma = -1000 * supply_avg
echo "supply_ma = $&supply_ma"

* ---------------------------------------------------------------- frame 6 for the timing diagram
* The window is copied to a plot of its own, whose scale is the window's time.
let first = floor(mean(time lt 61.9u) * length(time))
let last = floor(mean(time lt 74.4u) * length(time))
let w_time = time[first,last]
let w_rst = v(xchan.rst)[first,last]
let w_az = v(xchan.az)[first,last]
let w_clp = v(xchan.clp)[first,last]
let w_load = v(xchan.load)[first,last]
let w_smp = v(xchan.smp)[first,last]
let w_rd = v(xchan.rd)[first,last]
let w_adc_sample = v(adc_sample)[first,last]
let w_det = v(det)[first,last]
let w_out = v(xchan.out)[first,last]
let w_sho = v(xchan.sho)[first,last]
let w_vout = v(vout)[first,last]
let w_adc = v(adc_cap)[first,last]
setplot new
let w_time = tran1.w_time
let w_rst = tran1.w_rst
let w_az = tran1.w_az
let w_clp = tran1.w_clp
let w_load = tran1.w_load
let w_smp = tran1.w_smp
let w_rd = tran1.w_rd
let w_adc_sample = tran1.w_adc_sample
let w_det = tran1.w_det
let w_out = tran1.w_out
let w_sho = tran1.w_sho
let w_vout = tran1.w_vout
let w_adc = tran1.w_adc
setscale w_time
wrdata frame_waves.txt w_rst w_az w_clp w_load w_smp w_rd w_adc_sample w_det w_out w_sho w_vout w_adc
.endc
.end
