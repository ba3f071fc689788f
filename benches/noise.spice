Biaxel input-referred noise at high gain
* ------------------------------------------------------------------------------
* noise.spice
* Noise of the channel states for the noise sum
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- state
* Strobe levels as fractions of VDD. The defaults are high-gain integration.
* The read leg stays closed in every state, because the buffer input has no DC
* path while it is open, and the follower keeps the buffer out of the core's noise.
.param s_rst=0 s_az=0 s_clp=0 s_load=0 s_smp=1 s_rd=1
.param v_set=0.5 a_det=1 a_hold=0

VDD   vdd   0 {vdd}
VREF  vref  0 0.5
IREF  vdd   iref dc 10u

VRST   rst   0 {vdd*s_rst}
VRSTB  rstb  0 {vdd*(1-s_rst)}
VAZ    az    0 {vdd*s_az}
VAZB   azb   0 {vdd*(1-s_az)}
VCLP   clp   0 {vdd*s_clp}
VCLPB  clpb  0 {vdd*(1-s_clp)}
VLOAD  load  0 {vdd*s_load}
VLOADB loadb 0 {vdd*(1-s_load)}
VSMP   smp   0 {vdd*s_smp}
VSMPB  smpb  0 {vdd*(1-s_smp)}
VRD    rd    0 {vdd*s_rd}
VRDB   rdb   0 {vdd*(1-s_rd)}
VGAIN  gain  0 0
VGAINB gainb 0 {vdd}

* ---------------------------------------------------------------- channel blocks
XBIAS    0 iref bgate bias_master
XBOTA    0 iref bgate ib_ota bias_output
XBSF1    0 iref bgate ib_sf  bias_output
XBSF2    0 iref bgate ib_sf  bias_output
XBBUF    0 iref bgate ib_buf bias_output
XCORE vdd 0 vref vref det ib_ota ib_sf rst rstb az azb clp clpb load loadb
+ smp smpb gain gainb sho out inm hold ctia_core
XLEG  vdd 0 sho held rd rdb read_leg
XBUF  vdd 0 ib_buf held vout vout buffer_ota
CADC  vout 0 10p

* ---------------------------------------------------------------- detector and probes
CDET  det 0 100f
RDET  det 0 1e15
IDET  det  0 dc 0 ac {a_det}
IHOLD hold 0 dc 0 ac {a_hold}

* ---------------------------------------------------------------- DC paths
* With S_az open, C_az is the only path from DET to INM, so the operating point
* would rail OUT. Noiseless 1 Gohm paths set OUT at VREFA plus v_set and DET at
* VREF. 1 Tohm is too weak, because picoamps of switch leakage then move INM by
* volts. With C_az the paths make a pole near 160 Hz, below every noise band.
RSET  out  nset 1e9 noisy=0
VSET  nset inm  {v_set}
RDC   det  vref 1e9 noisy=0

* HOLD floats while sample is low, so it is held near the middle of the OUT range.
RHOLD hold nhold 1e9 noisy=0
VHOLD nhold 0 1.2

.control
set noaskquit
echo "tint = 10e-6" > noise_values.txt
* CDS mode samples HOLD at c = 8 and at NINT = 100, 92 cycles apart.
echo "cds_window = 9.2e-6" >> noise_values.txt

* ---------------------------------------------------------------- high-gain integration
op
let out_int = v(out)
let inm_int = v(inm)
let det_int = v(det)
echo "out_integration_v = $&out_int"
echo "inm_integration_v = $&inm_int"
echo "det_integration_v = $&det_int"
let leakage = (v(det) - v(vref)) / 1e9
echo "leakage = $&leakage" >> noise_values.txt

* Cf from the reactive part at 100 kHz, where the 1 Gohm paths are negligible.
ac lin 1 100k 100k
let cf = imag(1 / v(out)) / (2 * pi * 1e5)
echo "cf = $&cf" >> noise_values.txt

* At 500 MHz the OTA no longer moves OUT, so DET sees the island and Cf.
ac lin 1 500meg 500meg
let c_island = imag(-1 / v(det)) / (2 * pi * 500e6)
echo "c_island = $&c_island" >> noise_values.txt

* Auto-zero holds frequencies below about 1/(2 pi Tint) out of the result.
noise v(hold) idet dec 10 16k 1g
let vn_int_hold = onoise_total
echo "vn_int_hold = $&vn_int_hold" >> noise_values.txt

* In CDS mode HOLD is sampled twice and the difference taken, which the sum
* weights over the whole spectrum, so it starts well below 1/(2 pi T).
noise v(hold) idet dec 20 100 1g
setplot previous
wrdata hold_spectrum.txt onoise_spectrum

* ---------------------------------------------------------------- reset
alterparam s_rst=1
alterparam s_load=1
alterparam v_set=0
reset
* The reset switch's own share of this noise is its kT/C, which the sum counts
* already, so every device's share goes to a file for the sum to take it out.
noise v(det) idet dec 10 16k 1g 1
let vn_reset_det = onoise_total
echo "vn_reset_det = $&vn_reset_det" >> noise_values.txt
print all > reset_contributions.txt

* ---------------------------------------------------------------- auto-zero
alterparam s_rst=0
alterparam s_az=1
alterparam s_clp=1
reset
noise v(inm) idet dec 10 10k 1g
let vn_az_inm = onoise_total
echo "vn_az_inm = $&vn_az_inm" >> noise_values.txt

* ---------------------------------------------------------------- read
alterparam s_smp=0
alterparam a_det=0
alterparam a_hold=1
reset
ac lin 1 100k 100k
let read_gain = mag(v(vout) / v(hold))
echo "read_gain = $&read_gain" >> noise_values.txt
noise v(vout) ihold dec 10 10k 1g
let vn_read_vout = onoise_total
echo "vn_read_vout = $&vn_read_vout" >> noise_values.txt
.endc
.end
