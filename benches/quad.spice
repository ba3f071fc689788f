Biaxel four channels, a dark frame, four rotating photocurrents and a crosstalk frame
* ------------------------------------------------------------------------------
* quad.spice
* Four-channel variant with the sequencer in the loop
* ------------------------------------------------------------------------------

.include $ROOT/design/sequencer_quad.spice
.include $ROOT/design/mux.spice
.include $ROOT/design/quad.spice
.include $ROOT/benches/adc_input.spice
.include $ROOT/benches/iref_source.spice

.model sequencer_quad_model d_cosim simulation="$ROOT/build/sequencer_quad_cosim.so" delay=10p

* ---------------------------------------------------------------- supplies
* VREF's source is the largest that the datasheet allows, so that crosstalk
* through it is judged at that limit.
VDD   vdd   0 pwl(0 0 1u {vdd})
VDDD  vddd  0 pwl(0 0 1u {vddd})
XIREF vdd   0 iref iref_source
VREF  vref_source 0 0.5
RREF  vref_source vref 300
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

* ---------------------------------------------------------------- NINT pins
* The first frame is read out but not used, so it runs at NINT = 2 to keep
* the run short. NINT = 100 follows, set between clock edges.
VNINT_A nint_a 0 pwl(0 0 1u {vddd} 3.02u {vddd} 3.021u 0)
VNINT_B nint_b 0 pwl(0 0 3.02u 0 3.021u {vddd})

* ---------------------------------------------------------------- detectors
* The first frame starts at 2.05 us and lasts 2.2 us, and the others last
* 12 us (20 reset cycles and NINT = 100) from 4.25 us. The currents move at
* cycle 10, while the clamps hold the detectors at VREF.
* Frames 1 and 2 are dark, frames 3 to 6 rotate 0.3 to 1.2 nA over the
* channels, and frame 7 lights channels 0 and 2 with 1.2 nA.
CDET0 det0 0 100f
RDET0 det0 0 1e15
IPH0  det0 0 pwl(0 0 17.24u 0 17.25u 0.3n 29.24u 0.3n 29.25u 0.6n
+ 41.24u 0.6n 41.25u 0.9n 53.24u 0.9n 53.25u 1.2n)
CDET1 det1 0 100f
RDET1 det1 0 1e15
IPH1  det1 0 pwl(0 0 17.24u 0 17.25u 0.6n 29.24u 0.6n 29.25u 0.9n
+ 41.24u 0.9n 41.25u 1.2n 53.24u 1.2n 53.25u 0.3n 65.24u 0.3n 65.25u 0)
CDET2 det2 0 100f
RDET2 det2 0 1e15
IPH2  det2 0 pwl(0 0 17.24u 0 17.25u 0.9n 29.24u 0.9n 29.25u 1.2n
+ 41.24u 1.2n 41.25u 0.3n 53.24u 0.3n 53.25u 0.6n 65.24u 0.6n 65.25u 1.2n)
CDET3 det3 0 100f
RDET3 det3 0 1e15
IPH3  det3 0 pwl(0 0 17.24u 0 17.25u 1.2n 29.24u 1.2n 29.25u 0.3n
+ 41.24u 0.3n 41.25u 0.6n 53.24u 0.6n 53.25u 0.9n 65.24u 0.9n 65.25u 0)

* ---------------------------------------------------------------- variant
* High gain, NINT = 2 (bit 1) and then 100 (bits 6, 5 and 2).
XQUAD vdd 0 vddd iref vref det0 det1 det2 det3 clk rstn run low low
+ low low low low low low low low low nint_b nint_b low low nint_b nint_a low
+ vout adc_sample adc_channel1 adc_channel0 adc_baseline quad

* ---------------------------------------------------------------- ADC input
XADC    vdd 0 vddd vout adc_sample adc_cap adc_input
CLAB1   adc_channel1 0 20f
CLAB0   adc_channel0 0 20f

.csparam logic = {vddd}

.control
save v(vout) v(adc_cap) v(adc_sample) v(adc_channel1) v(adc_channel0) i(vdd)
save v(xquad.sho0) v(xquad.sho1) v(xquad.sho2) v(xquad.sho3)
save v(xquad.xmux.rd0) v(xquad.xmux.rd1) v(xquad.xmux.rd2) v(xquad.xmux.rd3)
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, which
* costs half again as many time points, so the default is restored, with
* reltol of 1e-3 as in the channel's whole-channel benches.
set xtrtol=7
option reltol=1e-3
tran 1n 77.15u 0 10n uic

* ---------------------------------------------------------------- currents
* One value a read, frames in order and channels 0 to 3 in each.
compose current values 0 0 0 0 0 0 0 0 0.3e-9 0.6e-9 0.9e-9 1.2e-9 0.6e-9 0.9e-9 1.2e-9 0.3e-9 0.9e-9 1.2e-9 0.3e-9 0.6e-9 1.2e-9 0.3e-9 0.6e-9 0.9e-9 1.2e-9 0 1.2e-9 0

* ---------------------------------------------------------------- readings
* Reads run in channel order, four to a frame, and each is taken at the fall
* of its ADC_SAMPLE pulse, with the channel label that the pins show then.
* The levels are interpolated from the waveforms and printed, because echo
* and meas keep six or seven digits where print keeps nine.
set numdgt=9
echo "tint = 10e-6" > readings.txt
let half = logic/2
let frame = 1
let read = 1
while frame <= 7
  let channel = 0
  while channel <= 3
    let t_sample = -1
    meas tran t_sample when v(adc_sample)=$&half fall=$&read
    meas tran v_label1 find v(adc_channel1) at=$&t_sample
    meas tran v_label0 find v(adc_channel0) at=$&t_sample
    let label = 2*(v_label1 gt half) + (v_label0 gt half)
    let sample_time = t_sample
    let photocurrent = current[read - 1]
    let after = floor(mean(time lt t_sample) * length(time) + 0.5)
    let before = after - 1
    let share = (t_sample - time[before]) / (time[after] - time[before])
    let adc = v(adc_cap)[before] + share * (v(adc_cap)[after] - v(adc_cap)[before])
    let sho = v(xquad.sho$&channel)[before] + share * (v(xquad.sho$&channel)[after] - v(xquad.sho$&channel)[before])
    echo "frame $&frame channel $&channel" >> readings.txt
    print label sample_time photocurrent adc sho >> readings.txt
    let channel = channel + 1
    let read = read + 1
  end
  let frame = frame + 1
end

* ---------------------------------------------------------------- supply current
* Frame 6, in which every channel is lit.
meas tran supply_avg avg i(vdd) from=52.25u to=64.25u
let supply_ma = -1000 * supply_avg
echo "supply_ma = $&supply_ma"

* ---------------------------------------------------------------- reads of frame 6 for the timing diagram
* The window is copied to a plot of its own, whose scale is the window's time.
let first = floor(mean(time lt 64.15u) * length(time))
let last = floor(mean(time lt 65.25u) * length(time))
let w_time = time[first,last]
let w_rd0 = v(xquad.xmux.rd0)[first,last]
let w_rd1 = v(xquad.xmux.rd1)[first,last]
let w_rd2 = v(xquad.xmux.rd2)[first,last]
let w_rd3 = v(xquad.xmux.rd3)[first,last]
let w_adc_sample = v(adc_sample)[first,last]
let w_adc_channel1 = v(adc_channel1)[first,last]
let w_adc_channel0 = v(adc_channel0)[first,last]
let w_sho0 = v(xquad.sho0)[first,last]
let w_sho1 = v(xquad.sho1)[first,last]
let w_sho2 = v(xquad.sho2)[first,last]
let w_sho3 = v(xquad.sho3)[first,last]
let w_vout = v(vout)[first,last]
let w_adc = v(adc_cap)[first,last]
setplot new
let w_time = tran1.w_time
let w_rd0 = tran1.w_rd0
let w_rd1 = tran1.w_rd1
let w_rd2 = tran1.w_rd2
let w_rd3 = tran1.w_rd3
let w_adc_sample = tran1.w_adc_sample
let w_adc_channel1 = tran1.w_adc_channel1
let w_adc_channel0 = tran1.w_adc_channel0
let w_sho0 = tran1.w_sho0
let w_sho1 = tran1.w_sho1
let w_sho2 = tran1.w_sho2
let w_sho3 = tran1.w_sho3
let w_vout = tran1.w_vout
let w_adc = tran1.w_adc
setscale w_time
set wr_singlescale
set wr_vecnames
wrdata read_waves.txt w_rd0 w_rd1 w_rd2 w_rd3 w_adc_sample w_adc_channel1 w_adc_channel0 w_sho0 w_sho1 w_sho2 w_sho3 w_vout w_adc
.endc
.end
