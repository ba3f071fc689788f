lvlshift testbench
* ------------------------------------------------------------------------------
* lvlshift.spice
* Level shifter delay and swing
* ------------------------------------------------------------------------------

* supplies
VDD   vdd  0 pwl(0 0 1u {vdd})
VDDD  vddd 0 pwl(0 0 1u {vddd})

* stimulus through a kit buffer at VDDD
VPULSE stim 0 pulse(0 {vddd} 1.5u 1n 1n 99n 200n)
RSTIM  stim a 1k
XBUF   in a vddd 0 sg13g2_buf_1

XDUT   vdd 0 vddd in out outb lvlshift

* switch-gate loads
CLOAD  out  0 0.2p
CLOADB outb 0 0.2p

.control
save in out outb vdd vddd i(VDD)
tran 20p 1.8u 0 20p

* Crossing times come from the time spent short of 50% in each window, so a stuck
* output reads as the whole 100 ns window and no measure can fail.
let half     = v(vdd)/2
let halfd    = v(vddd)/2
let inlow    = v(in) lt halfd
let inhigh   = v(in) gt halfd
let outlow   = v(out) lt half
let outhigh  = v(out) gt half
let outblow  = v(outb) lt half
let outbhigh = v(outb) gt half

meas tran in_rise   integ inlow    from=1.49u to=1.59u
meas tran out_rise  integ outlow   from=1.49u to=1.59u
meas tran outb_fall integ outbhigh from=1.49u to=1.59u
meas tran in_fall   integ inhigh   from=1.59u to=1.69u
meas tran out_fall  integ outhigh  from=1.59u to=1.69u
meas tran outb_rise integ outblow  from=1.59u to=1.69u

let d_out_rise  = (out_rise - in_rise)*1e9
let d_outb_fall = (outb_fall - in_rise)*1e9
let d_out_fall  = (out_fall - in_fall)*1e9
let d_outb_rise = (outb_rise - in_fall)*1e9

* An output already past 50% before its input edge is stuck, so it reads as the window.
if d_out_rise < 0
  let d_out_rise = 100
end
if d_outb_fall < 0
  let d_outb_fall = 100
end
if d_out_fall < 0
  let d_out_fall = 100
end
if d_outb_rise < 0
  let d_outb_rise = 100
end

let delay_rise_ns = max(d_out_rise, d_outb_fall)
let delay_fall_ns = max(d_out_fall, d_outb_rise)
let delay_ns      = max(delay_rise_ns, delay_fall_ns)
let skew_ns       = max(abs(d_out_rise - d_outb_fall), abs(d_out_fall - d_outb_rise))

* levels late in each half-period
meas tran out_hi  avg v(out)  from=1.57u to=1.59u
meas tran outb_lo avg v(outb) from=1.57u to=1.59u
meas tran out_lo  avg v(out)  from=1.67u to=1.69u
meas tran outb_hi avg v(outb) from=1.67u to=1.69u
let out_high_v = min(out_hi, outb_hi)
let out_low_v  = max(out_lo, outb_lo)

* idle supply current, IN low
meas tran idle_a avg i(VDD) from=1.3u to=1.49u
let idle_ua = -idle_a*1e6

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
echo "delay_out_rise_ns = $&d_out_rise"
echo "delay_out_fall_ns = $&d_out_fall"
echo "delay_outb_rise_ns = $&d_outb_rise"
echo "delay_outb_fall_ns = $&d_outb_fall"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "idle_ua = $&idle_ua"
.endc

.end
