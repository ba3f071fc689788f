Biaxel whole channel, dark and 1 pA frames at NINT = 65535
* ------------------------------------------------------------------------------
* long_frame.spice
* Longest integration, dark drift and a 1 pA frame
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

* ---------------------------------------------------------------- NINT pins
* The power-up frame runs at NINT = 2, the two reference frames at 100 and the
* last two frames at 65535. Each pin moves between clock edges, well before
* the cycle 0 that latches it.
VNINT_A nint_a 0 pwl(0 0 1u {vddd} 3.02u {vddd} 3.021u 0 22.02u 0 22.021u {vddd})
VNINT_B nint_b 0 pwl(0 0 3.02u 0 3.021u {vddd})
VNINT_C nint_c 0 pwl(0 0 22.02u 0 22.021u {vddd})

* ---------------------------------------------------------------- detector
* Frame  Start        NINT    Current
*   1       2.05 us       2   dark (power-up, not used)
*   2       4.25 us     100   dark
*   3      16.25 us     100   0.6 nA
*   4      28.25 us   65535   dark
*   5    6583.75 us   65535   1 pA
* The current moves at cycle 10, while the clamp holds the detector at VREF.
CDET  det 0 100f
RDET  det 0 1e15
IPH   det 0 pwl(0 0 17.24u 0 17.25u 0.6n 29.24u 0.6n 29.25u 0 6584.74u 0 6584.75u 1p)

* ---------------------------------------------------------------- gain pin
VGAIN gain_source 0 0
RGAIN gain_source gain_pin 1k
CGAIN gain_pin 0 20f

* ---------------------------------------------------------------- channel
* Bit 1 is on nint_a, bits 6, 5 and 2 on nint_b, all others on nint_c.
XCHAN vdd 0 vddd iref vref det clk rstn run gain_pin low
+ nint_c nint_c nint_c nint_c nint_c nint_c nint_c nint_c
+ nint_c nint_b nint_b nint_c nint_c nint_b nint_a nint_c
+ vout adc_sample adc_baseline channel

* ---------------------------------------------------------------- ADC input
XADC    vdd 0 vddd vout adc_sample adc_cap adc_input

.control
save v(adc_cap) v(xchan.sho) v(adc_sample)

let current = vector(6)
let current[1] = 0
let current[2] = 0
let current[3] = 0.6e-9
let current[4] = 0
let current[5] = 1e-12
echo "tint = 6553.5e-6" > readings.txt

* ---------------------------------------------------------------- run in steps
* The run stops every 500 us of simulated time to log its progress and SHO,
* which tracks OUT through integration. Frames 1 to 4 are written out once
* frame 4 has been read (at 6.584 ms), so a run cut short by its time-out
* still leaves the dark drift behind. The last stop must fall before the end
* of the run, because a resume after the end starts the run again.
let step = 1
let written = 0
stop when time > 500e-6
tran 1n 13139.6u 0 10n uic
while step < 26
  let mark = step * 500e-6
  let last = length(time) - 1
  let sho_now = v(xchan.sho)[last]
  echo "progress: $&mark s simulated, SHO at $&sho_now V"
  if step > 13
    if written = 0
      let k = 1
      while k <= 4
        let t_sample = -1
        meas tran t_sample when v(adc_sample)=0.5 fall=$&k
        meas tran v_adc find v(adc_cap) at=$&t_sample
        meas tran v_sho find v(xchan.sho) at=$&t_sample
        let i_frame = current[k]
        echo "frame $&k time = $&t_sample current = $&i_frame adc = $&v_adc sho = $&v_sho" >> readings.txt
        let k = k + 1
      end
      let written = 1
    end
  end
  let step = step + 1
  let mark = step * 500e-6
  delete all
  stop when time > $&mark
  resume
end
delete all
resume

* ---------------------------------------------------------------- last reading
let t_sample = -1
meas tran t_sample when v(adc_sample)=0.5 fall=5
meas tran v_adc find v(adc_cap) at=$&t_sample
meas tran v_sho find v(xchan.sho) at=$&t_sample
let i_frame = current[5]
echo "frame 5 time = $&t_sample current = $&i_frame adc = $&v_adc sho = $&v_sho" >> readings.txt
.endc
.end
