Biaxel whole channel, five photocurrents at high gain, then a gain change and low gain
* ------------------------------------------------------------------------------
* channel.spice
* Whole channel with the sequencer in the loop
* ------------------------------------------------------------------------------

.include $ROOT/design/sequencer.spice
.include $ROOT/design/channel.spice
.include $ROOT/benches/adc_input.spice

.model sequencer_model d_cosim simulation="$ROOT/build/sequencer_cosim.so" delay=10p

* ---------------------------------------------------------------- supplies
VDD   vdd   0 pwl(0 0 1u {vdd})
VDDD  vddd  0 pwl(0 0 1u {vddd})
IREF  vdd   iref dc 10u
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
CDET  det 0 100f
RDET  det 0 1e15
IPH   det 0 pwl(0 0 27.04u 0 27.05u 0.3n 39.04u 0.3n 39.05u 0.6n
+ 51.04u 0.6n 51.05u 0.9n 63.04u 0.9n 63.05u 1.2n 75.04u 1.2n 75.05u 0.6n
+ 87.04u 0.6n 87.05u 0 99.04u 0 99.05u 1.2n 111.04u 1.2n 111.05u 6n)

* ---------------------------------------------------------------- gain pin
VGAIN gain_source 0 pwl(0 0 81.05u 0 81.051u {vddd})
RGAIN gain_source gain_pin 1k
CGAIN gain_pin 0 20f

* ---------------------------------------------------------------- channel
* NINT = 100 (bits 6, 5 and 2).
XCHAN vdd 0 vddd iref vref det clk rstn run gain_pin low
+ low low low low low low low low low high high low low high low low
+ vout adc_sample adc_baseline channel

* ---------------------------------------------------------------- ADC input
XADC    vdd 0 vddd vout adc_sample adc_cap adc_input

.control
save v(vout) v(adc_cap) v(xchan.sho) v(xchan.out) v(adc_sample) i(vdd) v(det) v(xchan.rst)
save v(xchan.az) v(xchan.clp) v(xchan.load) v(xchan.smp) v(xchan.rd)
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, which
* costs half again as many time points, so the default is restored. With
* reltol of 1e-3 as well, no figure of this bench moves by a tenth of its
* margin at any corner.
set xtrtol=7
option reltol=1e-3
tran 1n 124u 0 10n uic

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
echo "tint = 10e-6" > readings.txt
let k = 1
while k <= 10
  let t_sample = -1
  meas tran t_sample when v(adc_sample)=0.5 fall=$&k
  meas tran v_adc find v(adc_cap) at=$&t_sample
  meas tran v_sho find v(xchan.sho) at=$&t_sample
  let i_frame = current[k]
  echo "frame $&k time = $&t_sample current = $&i_frame adc = $&v_adc sho = $&v_sho" >> readings.txt
  let k = k + 1
end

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
set wr_singlescale
set wr_vecnames
wrdata frame_waves.txt w_rst w_az w_clp w_load w_smp w_rd w_adc_sample w_det w_out w_sho w_vout w_adc
.endc
.end
