Biaxel whole channel, power-up and the start of the first frame
* ------------------------------------------------------------------------------
* startup.spice
* Channel power-up under either time-step setting
* ------------------------------------------------------------------------------

.include $ROOT/design/sequencer.spice
.include $ROOT/design/channel.spice
.include $ROOT/benches/adc_input.spice
.include $ROOT/benches/iref_source.spice

.model sequencer_model d_cosim simulation="$ROOT/build/sequencer_cosim.so" delay=10p

* ---------------------------------------------------------------- settings
* settings = 0 keeps the configuration's time-step control, 1 adds the
* whole-channel testbenches' xtrtol and reltol.
.param settings = 0
.csparam settings = {settings}

* ---------------------------------------------------------------- supplies
VDD   vdd   0 pwl(0 0 1u {vdd})
VDDD  vddd  0 pwl(0 0 1u {vddd})
XIREF vdd   0 iref iref_source
VREF  vref_source 0 0.5
RREF  vref_source vref 100
CREF  vref  0 100p

* ---------------------------------------------------------------- logic inputs
VCLK  clk_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
RCLK  clk_source clk 50
CCLK  clk 0 20f
VRSTN rstn 0 pwl(0 0 1.96u 0 1.961u {vddd})
VRUN  run  0 pwl(0 0 1u {vddd})
VLOW  low  0 0
VHIGH high 0 pwl(0 0 1u {vddd})

* ---------------------------------------------------------------- detector
CDET  det 0 100f
RDET  det 0 1e15

* ---------------------------------------------------------------- channel
* NINT = 100 (bits 6, 5 and 2), high gain, normal mode.
XCHAN vdd 0 vddd iref vref det clk rstn run low low
+ low low low low low low low low low high high low low high low low
+ vout adc_sample adc_baseline channel
XADC  vdd 0 vddd vout adc_sample adc_cap adc_input

.control
save v(iref) v(det) v(xchan.out) v(xchan.sho) v(vout) i(vdd) v(xchan.rst)
if settings > 0.5
  set xtrtol=7
  option reltol=1e-3
end

* First frame: the reset strobe rises at cycle 16.5 and falls at cycle 20.
tran 1n 4.2u 0 10n uic
meas tran iref_v find v(iref) at=4.2u
meas tran det_v find v(det) at=4.2u
meas tran out_v find v(xchan.out) at=4.2u
meas tran sho_v find v(xchan.sho) at=4.2u
meas tran vout_v find v(vout) at=4.2u
meas tran supply_avg avg i(vdd) from=3.2u to=3.6u
let supply_ma = -1000 * supply_avg
echo "supply_ma = $&supply_ma"
meas tran reset_rise when v(xchan.rst)=1.5 rise=1 td=2u
.endc
.end
