buffer_step: read leg and buffer settling into the ADC sampling capacitor
* ------------------------------------------------------------------------------
* buffer_step.spice
* Buffer settling after a read strobe
* ------------------------------------------------------------------------------

.include $ROOT/design/follower.spice

* supplies and bias
VSUP    vdd     0       pwl(0 0 1u {vdd})
VSUPD   vddd    0       pwl(0 0 1u {vddd})
VMEAS   vdd     vddb    dc 0
* The reference ramps with the supply, because 10 uA forced into the unpowered
* bias chain stops the first time step.
IREF    vdd     iref    pwl(0 0 1u 10u)
XBIAS   0       iref    bgate   bias_master
XBSF1   0       iref    bgate   ib_sf   bias_output
XBSF2   0       iref    bgate   ib_sf   bias_output
XBBUF   0       iref    bgate   ib      bias_output

* SHO from the core's own follower
* HOLD steps by 1.2 V and once to the dark level of OUT, each while the read
* leg is open, and the follower at 10 uA drives the read leg as in the channel.
VHOLD   level   0       pwl(0 0.6 2.7u 0.6 2.701u 1.8 3.7u 1.8 3.701u 0.6
+                           4.7u 0.6 4.701u 1.7 5.7u 1.7 5.701u 0.5)
RHOLD   level   hold    10k
CHOLD   hold    0       300f
XSF     vdd     0       ib_sf   hold    sho     follower
CSHO    sho     0       30f

* read strobe and ADC sampling strobe, every 1 us from 2 us
* Read stays closed for 500 ns so that each step has a settled final value.
* The ADC switch opens 40 ns before read does, as in the frame.
VREAD   readsrc 0       pulse(0 {vddd} 2u 1n 1n 499n 1u)
RREAD   readsrc readin  1k
XREADB  readlg  readin  vddd    0       sg13g2_buf_1
XREADL  vdd     0       vddd    readlg  rd      rdb     lvlshift
VADC    adcsrc  0       pulse(0 {vddd} 2u 1n 1n 459n 1u)
RADC    adcsrc  adcin   1k
XADCB   adclg   adcin   vddd    0       sg13g2_buf_1
XADCL   vdd     0       vddd    adclg   sample  sampleb lvlshift

* read leg and buffer
XLEG    vddb    0       sho     held    rd      rdb     read_leg
XBUF    vddb    0       ib      held    vout    vout    buffer_ota

* ADC sampling switch and capacitor
XSWN    vout    sample  adc     0       sg13_hv_nmos w=20u l=0.45u ng=2
XSWP    vout    sampleb adc     vdd     sg13_hv_pmos w=40u l=0.4u  ng=4
CADC    adc     0       10p

* supply levels for the first reads
.csparam supply = {vdd}
.csparam logic  = {vddd}

.control
save vout adc sho rd i(vmeas) vdd
tran 0.1n 6.5u 0 0.1n

meas tran idd_a avg i(vmeas) from=2.6u to=2.9u
let idd_ma = idd_a*1e3
echo "idd_ma = $&idd_ma"

* up, down and dark steps are the reads at 3, 4 and 6 us
let half = vecmax(v(vdd))/2
let reads = vector(3)
let reads[0] = 2.95e-6
let reads[1] = 3.95e-6
let reads[2] = 5.95e-6
let settle = vector(3)
let index = 0
dowhile index < 3
  let window = reads[index]
  meas tran start when v(rd)=$&half rise=1 td=$&window
  let stop = start + 430e-9
  meas tran final find v(adc) at=$&stop
  let late = (abs(v(adc) - final) gt 1e-3) * (time ge start) * (time le stop)
  let settle[index] = (vecmax(late*time) - start)*1e9
  let index = index + 1
end

let settle_up_ns = settle[0]
let settle_down_ns = settle[1]
let settle_dark_ns = settle[2]
let settle_ns = vecmax(settle)
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_dark_ns = $&settle_dark_ns"
echo "settle_ns = $&settle_ns"

* ------------------------------------------------------------------------------
* first read after a park
* ------------------------------------------------------------------------------

* With the leg open, HELD and the ADC capacitor float on femtoamps of leakage.
* Each run starts from the operating point at full supply, with SHO at the dark
* level of a parked channel, so both nodes start where their leakage balances.
* gmin is lowered because at 1e-12 that operating point fails, and its transient
* fallback leaves both nodes far from rest. The PSP devices ignore gmin.
option gmin=1e-17
save held

* supplies up from the start, one read at 100 ns
alter @vsup[pwl]    = [ 0 $&supply 1 $&supply ]
alter @vsupd[pwl]   = [ 0 $&logic  1 $&logic  ]
alter @iref[pwl]    = [ 0 10u      1 10u      ]
alter @vread[pulse] = [ 0 $&logic 100n 1n 1n 499n 1u ]
alter @vadc[pulse]  = [ 0 $&logic 100n 1n 1n 459n 1u ]

* full-scale and dark reads, each from rest
* The loop's vectors live in the const plot, because each tran makes its own.
setplot const
let first = vector(2)
let levels = vector(2)
let levels[0] = 1.8
let levels[1] = 0.5
let count = 0
dowhile count < 2
  let level = levels[count]
  alter @vhold[pwl] = [ 0 0.5 10n 0.5 11n $&level ]
  tran 0.1n 0.54u 0 0.1n
  let half = supply/2
  meas tran first_start when v(rd)=$&half rise=1
  let stop = first_start + 430e-9
  meas tran first_final find v(adc) at=$&stop
  let late = (abs(v(adc) - first_final) gt 1e-3) * (time ge first_start) * (time le stop)
  let first[count] = (vecmax(late*time) - first_start)*1e9
  let count = count + 1
end

let held_rest_v = held[0]
let settle_first_full_ns = first[0]
let settle_first_dark_ns = first[1]
let settle_first_ns = vecmax(first)
echo "held_rest_v = $&held_rest_v"
echo "settle_first_full_ns = $&settle_first_full_ns"
echo "settle_first_dark_ns = $&settle_first_dark_ns"
echo "settle_first_ns = $&settle_first_ns"
.endc

.end
