Biaxel whole channel, NINT changed during integration, and NINT of 2, 1 and 0
* ------------------------------------------------------------------------------
* nint.spice
* Integration time changes and the shortest frames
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
* Cycle 0 of the first frame is the clock edge at 2.05 us, as in the channel bench.
* CLK drives only the sequencer's input bridge, so the source drives it without
* the 50 ohm and 20 fF of the channel bench. That 1 ps pole doubles the time
* steps of a quiet integration.
VCLK  clk  0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
VRSTN rstn 0 pwl(0 0 1.96u 0 1.961u {vddd})
VRUN  run  0 pwl(0 0 1u {vddd})
VLOW  low  0 0

* ---------------------------------------------------------------- NINT pins
* Frame  Start     NINT pin at cycle 0   Current
*   1     2.05 us    2                     dark (power-up, not used)
*   2     4.25 us  100                     dark
*   3    16.25 us  100                     0.6 nA
*   4    28.25 us  100, 50 from 35.27 us   0.6 nA
*   5    40.25 us   50                     0.6 nA
*   6    47.25 us    2                     6 nA
*   7    49.45 us    1                     6 nA
*   8    51.65 us    0                     6 nA
*   9    53.85 us    2                     dark
* Every pin moves between clock edges. The move at 35.27 us falls in the middle
* of frame 4's integration, which must still run for 100 cycles.
VNINT0 nint0 0 pwl(0 0 48.02u 0 48.021u {vddd} 50.02u {vddd} 50.021u 0)
VNINT1 nint1 0 pwl(0 0 1u {vddd} 3.02u {vddd} 3.021u 0 35.27u 0 35.271u {vddd}
+ 48.02u {vddd} 48.021u 0 52.02u 0 52.021u {vddd})
VNINT2 nint2 0 pwl(0 0 3.02u 0 3.021u {vddd} 35.27u {vddd} 35.271u 0)
VNINT4 nint4 0 pwl(0 0 35.27u 0 35.271u {vddd} 44.02u {vddd} 44.021u 0)
VNINT5 nint5 0 pwl(0 0 3.02u 0 3.021u {vddd} 44.02u {vddd} 44.021u 0)
VNINT6 nint6 0 pwl(0 0 3.02u 0 3.021u {vddd} 35.27u {vddd} 35.271u 0)

* ---------------------------------------------------------------- detector
* The current moves at cycle 10 of a reset phase, while the clamp holds DET.
* The short frames take ten times the current of the long ones, so that their
* signal stands well above the dark level.
CDET  det 0 100f
RDET  det 0 1e15
IPH   det 0 pwl(0 0 17.24u 0 17.25u 0.6n 48.24u 0.6n 48.25u 6n 54.84u 6n 54.85u 0)

* ---------------------------------------------------------------- gain pin
VGAIN gain_source 0 0
RGAIN gain_source gain_pin 1k
CGAIN gain_pin 0 20f

* ---------------------------------------------------------------- channel
XCHAN vdd 0 vddd iref vref det clk rstn run gain_pin low
+ low low low low low low low low low nint6 nint5 nint4 low nint2 nint1 nint0
+ vout adc_sample adc_baseline channel

* ---------------------------------------------------------------- ADC input
XADC    vdd 0 vddd vout adc_sample adc_cap adc_input

.control
save v(adc_cap) v(xchan.sho) v(adc_sample)
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, which
* costs half again as many time points, so the default is restored. reltol
* stays at the configuration's 1e-4, because with 1e-3 the step fell below
* its floor at node IREF (ss_cold in the power-up, ff_hot in frame 4).
set xtrtol=7
tran 1n 56.4u 0 10n uic

* ---------------------------------------------------------------- readings
let current = vector(10)
let current[1] = 0
let current[2] = 0
let current[3] = 0.6e-9
let current[4] = 0.6e-9
let current[5] = 0.6e-9
let current[6] = 6e-9
let current[7] = 6e-9
let current[8] = 6e-9
let current[9] = 0
* wrdata keeps numdgt + 1 digits, while echo and meas keep six or seven, so
* each reading is interpolated between the time points at the instant that
* meas finds, and stays -1 where that failed.
set numdgt=9
set wr_singlescale
set wr_vecnames
let frame_time = vector(9)
let frame_adc = vector(9)
let frame_sho = vector(9)
let k = 1
while k <= 9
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
let frame = vector(9) + 1
let time = tran1.frame_time
let current = tran1.current[1,9]
let adc = tran1.frame_adc
let sho = tran1.frame_sho
setscale frame
set appendwrite
wrdata readings.txt time current adc sho
unset appendwrite
setplot tran1
.endc
.end
