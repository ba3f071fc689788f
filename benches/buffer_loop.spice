buffer_loop: buffer loop gain in unity gain into 10 pF at three input levels
* ------------------------------------------------------------------------------
* buffer_loop.spice
* Buffer loop gain and phase margin
* ------------------------------------------------------------------------------

* supplies and bias
VSUP    vdd     0       dc {vdd}
IREF    vdd     iref    dc 10u
XBIAS   0       iref    bgate   bias_master
XBBUF   0       iref    bgate   ib      bias_output

* input level
* The operating point is solved afresh at each level. Nodesets on the output
* and 1 Tohm shunts on every node let it converge at every corner, where plain
* gmin and source stepping failed at ss_cold. A level whose measure fails
* prints a margin of -180 degrees.
.param  level = 0.6
VIN     level   0       dc {level}
RIN     level   inp     3.6k
.nodeset v(out)={level} v(inm)={level}
.option rshunt=1e12

* loop break
* The 1 kH choke closes the loop at DC and opens it over the swept band, and
* the 1 F capacitor carries the test signal onto the - input only.
XOTA    vdd     0       ib      inp     inm     out     buffer_ota
LBREAK  out     inm     1k
CINJ    inm     inject  1
VINJ    inject  0       dc 0 ac 1

* ADC sampling capacitor
* The switch is left out, because its resistance would isolate the load and
* flatter the margin.
CADC    out     0       10p

.control
let margins = vector(3)
let unity = vector(3)
let index = 0
foreach value 0.6 1.65 2.7
  alterparam level = $value
  reset
  ac dec 40 1k 2g
  let loop = -v(out)/v(inm)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let ugf = 0
  let phase = -360
  meas ac ugf find frequency when loop_db=0 fall=1
  meas ac phase find loop_deg when loop_db=0 fall=1
  let margins[index] = 180 + phase
  let unity[index] = ugf/1e6
  let index = index + 1
end

let pm_low_deg = margins[0]
let pm_mid_deg = margins[1]
let pm_high_deg = margins[2]
let ugf_low_mhz = unity[0]
let ugf_mid_mhz = unity[1]
let ugf_high_mhz = unity[2]
let pm_deg = vecmin(margins)
echo "pm_low_deg = $&pm_low_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "ugf_low_mhz = $&ugf_low_mhz"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "ugf_high_mhz = $&ugf_high_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
