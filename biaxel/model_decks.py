# ------------------------------------------------------------------------------
# model_decks.py
# Block decks that give the model its parameters
# ------------------------------------------------------------------------------

# Each deck is filled in with the header and cell netlist of the corner, the
# project root and its own values, and writes "name = value" lines or columns.

# ---------------------------------------------------------------- static strobes
STATIC_STROBES = """
VRST   rst   0 {{vdd*s_rst}}
VRSTB  rstb  0 {{vdd*(1-s_rst)}}
VAZ    az    0 {{vdd*s_az}}
VAZB   azb   0 {{vdd*(1-s_az)}}
VCLP   clp   0 {{vdd*s_clp}}
VCLPB  clpb  0 {{vdd*(1-s_clp)}}
VLOAD  load  0 {{vdd*s_load}}
VLOADB loadb 0 {{vdd*(1-s_load)}}
VSMP   smp   0 {{vdd*s_smp}}
VSMPB  smpb  0 {{vdd*(1-s_smp)}}
VGAIN  gain  0 {{vdd*s_gain}}
VGAINB gainb 0 {{vdd*(1-s_gain)}}
"""

STATIC_READ = """
VRD    rd    0 {{vdd*s_rd}}
VRDB   rdb   0 {{vdd*(1-s_rd)}}
"""

# ---------------------------------------------------------------- bias
# The channel's master and outputs, 20 uA for the follower as two outputs.
BIAS = """
XBIAS 0 iref bgate bias_master
XBOTA 0 iref bgate ib_ota bias_output
XBSF1 0 iref bgate ib_sf  bias_output
XBSF2 0 iref bgate ib_sf  bias_output
XBBUF 0 iref bgate ib_buf bias_output
"""

# ---------------------------------------------------------------- static channel
# Supplies, strobes, core and buffer with the read leg closed into 10 pF.
STATIC_CHANNEL = """
VDD   vdd  0 {{vdd}}
VREF  vref 0 0.5
IREF  vdd  iref dc 10u
""" + STATIC_STROBES + STATIC_READ + BIAS + """
XCORE vdd 0 vref vref det ib_ota ib_sf rst rstb az azb clp clpb load loadb
+ smp smpb gain gainb sho out inm hold ctia_core
XLEG  vdd 0 sho held rd rdb read_leg
XBUF  vdd 0 ib_buf held vout vout buffer_ota
CADC  vout 0 10p
"""

# ---------------------------------------------------------------- integrator
# One run for each gain. The DC paths are those of the noise bench: with S_az
# open, C_az is the only link from DET to INM, so noiseless 1 Gohm paths set
# OUT at INM plus v_set and hold DET at VREF. They carry the leakage of DET
# and INM, so the dark current is taken from the core's dark ramp instead.
INTEGRATOR = """Biaxel model, integrator at one gain
.include "{header}"
.include "{netlist}"

.param s_rst=0 s_az=0 s_clp=0 s_load=0 s_smp=1 s_rd=1 s_gain={gain}
.param v_set=0.5 a_det=1 a_hold=0

""" + STATIC_CHANNEL + """
CDET  det  0 100f
IDET  det  0 dc 0 ac {{a_det}}
IHOLD hold 0 dc 0 ac {{a_hold}}

RSET  out  nset  1e9 noisy=0
VSET  nset inm   {{v_set}}
RDC   det  vref  1e9 noisy=0
RHOLD hold nhold 1e9 noisy=0
VHOLD nhold 0    1.2
* OUT is held at AC ground only while DET's whole capacitance is read.
CGND  out  0     1e-21

.control
set num_threads=1
set noaskquit
set wr_singlescale
set numdgt=12

* integration
op
ac lin 1 100k 100k
let cf = imag(1 / v(out)) / (2 * pi * 1e5)
echo "cf = $&cf" > values.txt
ac lin 1 500meg 500meg
let c_island = imag(-1 / v(det)) / (2 * pi * 500e6)
let k_az = mag(v(inm) / v(det))
echo "c_island = $&c_island" >> values.txt
echo "k_az = $&k_az" >> values.txt

* DET's capacitance with OUT at AC ground, where the loop is open and the
* gain switches' resistance is small, so it counts every branch at DET
alter cgnd = 1
ac lin 1 1meg 1meg
let c_grounded = imag(-1 / v(det)) / (2 * pi * 1e6)
echo "c_grounded = $&c_grounded" >> values.txt
alter cgnd = 1e-21
noise v(hold) idet dec 20 1k 1g
setplot previous
wrdata hold_noise.txt onoise_spectrum

* OTA's large-signal curve, OUT against INM
dc VSET 0 1.9 0.01
wrdata ota_dc.txt v(out) v(inm)

* reset
alterparam s_rst=1
alterparam s_load=1
alterparam v_set=0
reset
noise v(det) idet dec 10 16k 1g 1
let vn_reset_det = onoise_total
echo "vn_reset_det = $&vn_reset_det" >> values.txt
print all > reset_contributions.txt

* auto-zero
alterparam s_rst=0
alterparam s_az=1
alterparam s_clp=1
reset
noise v(inm) idet dec 10 10k 1g
let vn_az_inm = onoise_total
echo "vn_az_inm = $&vn_az_inm" >> values.txt

* read
alterparam s_smp=0
alterparam a_det=0
alterparam a_hold=1
reset
ac lin 1 100k 100k
let read_gain = mag(v(vout) / v(hold))
echo "read_gain = $&read_gain" >> values.txt
noise v(vout) ihold dec 10 10k 1g
let vn_read_vout = onoise_total
echo "vn_read_vout = $&vn_read_vout" >> values.txt
echo "done = 1" >> values.txt
.endc
.end
"""

# ---------------------------------------------------------------- core frame
# Strobes of the timing table through the level shifters, a dark and a lit
# run of NINT = 100, and the snapshot at cycle 120.
CORE_FRAME = """Biaxel model, core through one frame
.include "{header}"
.include "{netlist}"

.param t0=0.3u cyc=100n edge=1n
.param iph=0

VDD      vdd    0 pwl(0 0 200n {{vdd}})
VDDD     vddd   0 pwl(0 0 200n {{vddd}})
VREF     vref_s 0 dc 0.5
RVREF    vref_s vref 100
IREF     vdd    iref pwl(0 0 200n 10u)
""" + BIAS + """RBUF     vdd    ib_buf 10k

VAZ      az_s   0 pwl(0 0 200n {{vddd}} {{t0+16*cyc}} {{vddd}} {{t0+16*cyc+edge}} 0)
VCLP     clp_s  0 pwl(0 0 200n {{vddd}} {{t0+17*cyc}} {{vddd}} {{t0+17*cyc+edge}} 0)
VLOAD    load_s 0 pwl(0 0 200n {{vddd}} {{t0+24*cyc}} {{vddd}} {{t0+24*cyc+edge}} 0)
VRST     rst_s  0 pwl(0 0 {{t0+16.5*cyc}} 0 {{t0+16.5*cyc+edge}} {{vddd}} {{t0+20*cyc}} {{vddd}} {{t0+20*cyc+edge}} 0)
VSMP     smp_s  0 pwl(0 0 {{t0+3*cyc}} 0 {{t0+3*cyc+edge}} {{vddd}} {{t0+120*cyc}} {{vddd}} {{t0+120*cyc+edge}} 0)
VGAIN    gain_s 0 dc 0
RAZ      az_s   az_i   1k
RCLP     clp_s  clp_i  1k
RLOAD    load_s load_i 1k
RRST     rst_s  rst_i  1k
RSMP     smp_s  smp_i  1k
RGAIN    gain_s gain_i 1k

XLRST    vdd 0 vddd rst_i  rst  rstb  lvlshift
XLAZ     vdd 0 vddd az_i   az   azb   lvlshift
XLCLP    vdd 0 vddd clp_i  clp  clpb  lvlshift
XLLOAD   vdd 0 vddd load_i load loadb lvlshift
XLSMP    vdd 0 vddd smp_i  smp  smpb  lvlshift
XLGAIN   vdd 0 vddd gain_i gain gainb lvlshift

XCORE    vdd 0 vref vref det ib_ota ib_sf rst rstb az azb clp clpb
+        load loadb smp smpb gain gainb sho out inm hold ctia_core
CDET     det  0 100f
RDET     det  0 1e15
IPH      det  0 dc {{iph}}
CSHO     sho  0 300f

.control
set num_threads=1
set noaskquit
set numdgt=12
save v(out) v(det) v(vref) v(hold) v(smp)
echo "current = {current}" > values.txt
alterparam iph = {current}
reset
tran 1n 12.5u 0 10n uic

* snapshot, ramp and levels after release
let half = vecmax(v(smp)) / 2
meas tran t_sample when v(smp)=$&half fall=1 td=10u
let t_before = t_sample - 5e-9
meas tran out_sample find v(out) at=$&t_before
let t_hold = t_sample + 150e-9
meas tran hold_sample find v(hold) at=$&t_hold
meas tran out_reset find v(out) at=2.25u
meas tran out_early find v(out) at=4.3u
meas tran out_late find v(out) at=11.8u
meas tran det_early find v(det) at=4.3u
meas tran vref_early find v(vref) at=4.3u
let slope = (out_late - out_early) / 7.5e-6
let offset = det_early - vref_early
echo "t_sample = $&t_sample" >> values.txt
echo "out_sample = $&out_sample" >> values.txt
echo "hold_sample = $&hold_sample" >> values.txt
echo "out_reset = $&out_reset" >> values.txt
echo "out_early = $&out_early" >> values.txt
echo "slope = $&slope" >> values.txt
echo "offset = $&offset" >> values.txt
echo "done = 1" >> values.txt
.endc
.end
"""

# ---------------------------------------------------------------- follower and buffer
# HOLD is driven at the core's port while sample is open, in auto-zero, and
# the read leg is closed.
READOUT_DC = """Biaxel model, follower and buffer transfer
.include "{header}"
.include "{netlist}"

.param s_rst=0 s_az=1 s_clp=1 s_load=1 s_smp=0 s_rd=1 s_gain=0

""" + STATIC_CHANNEL + """CDET  det  0 100f
VH    hold 0 dc 0.6

.control
set num_threads=1
set noaskquit
set wr_singlescale
set numdgt=12
dc VH 0.3 2.3 0.005
wrdata readout_dc.txt v(hold) v(sho) v(vout)
echo "done = 1" > values.txt
.endc
.end
"""

# ---------------------------------------------------------------- buffer step
# The core's follower drives the read leg from a stepped HOLD, as in a read.
BUFFER_STEP = """Biaxel model, buffer slewing and settling
.include "{header}"
.include "{netlist}"

.param s_rst=0 s_az=1 s_clp=1 s_load=1 s_smp=0 s_gain=0

VDD     vdd     0       pwl(0 0 1u {{vdd}})
VDDD    vddd    0       pwl(0 0 1u {{vddd}})
VREF    vref    0       0.5
IREF    vdd     iref    pwl(0 0 1u 10u)
""" + BIAS + STATIC_STROBES + """
XCORE   vdd 0 vref vref det ib_ota ib_sf rst rstb az azb clp clpb load loadb
+       smp smpb gain gainb sho out inm hold ctia_core
CDET    det     0       100f

* HOLD steps by 1.2 V while the read leg is open
VHOLD   level   0       pwl(0 0.6 2.7u 0.6 2.701u 1.8 3.7u 1.8 3.701u 0.6)
RHOLD   level   hold    10k

VREAD   readsrc 0       pulse(0 {{vddd}} 2u 1n 1n 499n 1u)
RREAD   readsrc readin  1k
XREADB  readlg  readin  vddd    0       sg13g2_buf_1
XREADL  vdd     0       vddd    readlg  rd      rdb     lvlshift
VADC    adcsrc  0       pulse(0 {{vddd}} 2u 1n 1n 459n 1u)
RADC    adcsrc  adcin   1k
XADCB   adclg   adcin   vddd    0       sg13g2_buf_1
XADCL   vdd     0       vddd    adclg   sample  sampleb lvlshift

XLEG    vdd 0 sho held rd rdb read_leg
XBUF    vdd 0 ib_buf held vout vout buffer_ota
XSWN    vout    sample  adc     0       sg13_hv_nmos w=20u l=0.45u ng=2
XSWP    vout    sampleb adc     vdd     sg13_hv_pmos w=40u l=0.4u  ng=4
CADC    adc     0       10p

.control
set num_threads=1
set noaskquit
set numdgt=12
save adc rd
tran 0.1n 4.5u 0 0.1n
set wr_singlescale
wrdata step_wave.txt v(adc) v(rd)
echo "done = 1" > values.txt
.endc
.end
"""

# ---------------------------------------------------------------- channel frame pair
# The whole channel as in the channel bench: a short power-up frame, a dark frame
# and a 1.2 nA frame at high gain, NINT = 100.
CHANNEL_PAIR = """Biaxel model, whole channel through a dark and a lit frame
.include "{header}"
.include "{netlist}"
.include "{root}/design/sequencer.spice"
.include "{root}/design/channel.spice"
.include "{root}/benches/adc_input.spice"
.include "{root}/benches/iref_source.spice"

.model sequencer_model d_cosim simulation="{root}/build/sequencer_cosim.so" delay=10p

VDD   vdd   0 pwl(0 0 1u {{vdd}})
VDDD  vddd  0 pwl(0 0 1u {{vddd}})
XIREF vdd   0 iref iref_source
VREF  vref_source 0 0.5
RREF  vref_source vref 100
CREF  vref  0 100p

VCLK  clk_source 0 pulse(0 {{vddd}} 50n 1n 1n 49n 100n)
RCLK  clk_source clk 50
CCLK  clk 0 20f
VRSTN rstn 0 pwl(0 0 1.96u 0 1.961u {{vddd}})
VRUN  run  0 pwl(0 0 1u {{vddd}})
VLOW  low  0 0

* The first frame is read out but not used, so it runs at NINT = 2, and
* NINT = 100 follows, set between clock edges.
VNINT_A nint_a 0 pwl(0 0 1u {{vddd}} 3.02u {{vddd}} 3.021u 0)
VNINT_B nint_b 0 pwl(0 0 3.02u 0 3.021u {{vddd}})

CDET  det 0 100f
RDET  det 0 1e15
IPH   det 0 pwl(0 0 17.24u 0 17.25u {current})

VGAIN gain_source 0 0
RGAIN gain_source gain_pin 1k
CGAIN gain_pin 0 20f

XCHAN vdd 0 vddd iref vref det clk rstn run gain_pin low
+ low low low low low low low low low nint_b nint_b low low nint_b nint_a low
+ vout adc_sample adc_baseline channel

XADC    vdd 0 vddd vout adc_sample adc_cap adc_input

.control
set num_threads=1
set noaskquit
set numdgt=12
save v(adc_cap) v(adc_sample)
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, which
* costs half again as many time points, so the default is restored. reltol
* stays at the configuration's 1e-4, because with 1e-3 the step fell below
* its floor at node IREF (ss_cold, 0.67 us into the power-up).
set xtrtol=7
tran 1n 28.8u 0 10n uic
echo "current = {current}" > values.txt
meas tran t_dark when v(adc_sample)=0.5 fall=2
meas tran t_lit when v(adc_sample)=0.5 fall=3
meas tran adc_dark find v(adc_cap) at=$&t_dark
meas tran adc_lit find v(adc_cap) at=$&t_lit
echo "t_dark = $&t_dark" >> values.txt
echo "t_lit = $&t_lit" >> values.txt
echo "adc_dark = $&adc_dark" >> values.txt
echo "adc_lit = $&adc_lit" >> values.txt
echo "done = 1" >> values.txt
.endc
.end
"""
