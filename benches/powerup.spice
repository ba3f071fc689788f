Biaxel whole channel, supplies raised one after the other, then RSTN
* ------------------------------------------------------------------------------
* powerup.spice
* Supply order at power-up and the first frames
* ------------------------------------------------------------------------------

.include $ROOT/design/sequencer.spice
.include $ROOT/design/channel.spice
.include $ROOT/benches/adc_input.spice

.model sequencer_model d_cosim simulation="$ROOT/build/sequencer_cosim.so" delay=10p

* ---------------------------------------------------------------- supply order
* order = 0 raises VDD from 0 to 1 us and VDDD from 1 to 2 us, order = 1 the
* reverse. IREF follows VDD, and RUN and NINT follow VDDD. The clock runs from
* the start.
.param order = 0

* ---------------------------------------------------------------- supplies
VDD   vdd   0 pwl(0 0 {order * 1u + 1n} 0 {order * 1u + 1u} {vdd})
VDDD  vddd  0 pwl(0 0 {1u - order * 1u + 1n} 0 {2u - order * 1u} {vddd})
* IREF is ramped with VDD as part of the supply order, not taken from the
* bench reference of the other whole-channel testbenches, with which this
* run met the step-control edge at IREF at tt with VDD first.
IREF  vdd   iref pwl(0 0 {order * 1u + 1n} 0 {order * 1u + 1u} 10u)
VREF  vref_source 0 0.5
RREF  vref_source vref 100
CREF  vref  0 100p

* ---------------------------------------------------------------- logic inputs
* RSTN rises just before the edge at 3.05 us, which is cycle 0 of the first frame.
* CLK drives only the sequencer's input bridge, so the source drives it without
* the 50 ohm and 20 fF of the channel bench. That 1 ps pole doubles the time
* steps of a quiet integration.
VCLK  clk  0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
VRSTN rstn 0 pwl(0 0 2.96u 0 2.961u {vddd})
VRUN  run  0 pwl(0 0 {1u - order * 1u + 1n} 0 {2u - order * 1u} {vddd})
VLOW  low  0 0

* ---------------------------------------------------------------- NINT pins
* The power-up frame is read out but not used, so it runs at NINT = 2 to keep
* the run short. NINT = 100 follows, set between clock edges.
VNINT_A nint_a 0 pwl(0 0 {1u - order * 1u + 1n} 0 {2u - order * 1u} {vddd} 4.02u {vddd} 4.021u 0)
VNINT_B nint_b 0 pwl(0 0 4.02u 0 4.021u {vddd})

* ---------------------------------------------------------------- detector
* Frames start at 3.05 us (NINT = 2) and then every 12 us from 5.25 us: dark,
* 0.6 nA, dark, 0.6 nA. The current moves at cycle 10, while the clamp holds DET.
CDET  det 0 100f
RDET  det 0 1e15
IPH   det 0 pwl(0 0 18.24u 0 18.25u 0.6n 30.24u 0.6n 30.25u 0 42.24u 0 42.25u 0.6n)

* ---------------------------------------------------------------- gain pin
VGAIN gain_source 0 0
RGAIN gain_source gain_pin 1k
CGAIN gain_pin 0 20f

* ---------------------------------------------------------------- channel
* NINT = 2 on nint_a (bit 1), then 100 on nint_b (bits 6, 5 and 2).
XCHAN vdd 0 vddd iref vref det clk rstn run gain_pin low
+ low low low low low low low low low nint_b nint_b low low nint_b nint_a low
+ vout adc_sample adc_baseline channel

* ---------------------------------------------------------------- ADC input
XADC    vdd 0 vddd vout adc_sample adc_cap adc_input

.control
save v(adc_cap) v(xchan.sho) v(adc_sample)
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, and
* this bench keeps that 1, because with 7 the step fell below its floor at
* node IREF in the supply ramp (ff_hot, VDD first, 1.48 us), and with 7 and
* reltol of 1e-4 as well (tt, 1.59 us). reltol is 1e-3.
option reltol=1e-3
tran 1n 53.6u 0 10n uic

* ---------------------------------------------------------------- readings
let current = vector(6)
let current[1] = 0
let current[2] = 0
let current[3] = 0.6e-9
let current[4] = 0
let current[5] = 0.6e-9
* wrdata keeps numdgt + 1 digits, while echo and meas keep six or seven, so
* each reading is interpolated between the time points at the instant that
* meas finds, and stays -1 where that failed.
set numdgt=9
set wr_singlescale
set wr_vecnames
let frame_time = vector(5)
let frame_adc = vector(5)
let frame_sho = vector(5)
let k = 1
while k <= 5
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
let frame = vector(5) + 1
let time = tran1.frame_time
let current = tran1.current[1,5]
let adc = tran1.frame_adc
let sho = tran1.frame_sho
setscale frame
set appendwrite
wrdata readings.txt time current adc sho
unset appendwrite
setplot tran1

* ---------------------------------------------------------------- first reset phase
* ADC_SAMPLE must stay low from RSTN's release to the end of the first
* integration. Its level while the supplies rise, before RSTN, is logged apart.
meas tran ramp_adc_max max v(adc_sample) from=0 to=2.96u
meas tran first_reset_adc_max max v(adc_sample) from=2.96u to=5.25u
print ramp_adc_max >> readings.txt
print first_reset_adc_max >> readings.txt
.endc
.end
