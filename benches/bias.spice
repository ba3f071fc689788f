bias testbench
* ------------------------------------------------------------------------------
* bias.spice
* Bias currents, supply current and compliance
* ------------------------------------------------------------------------------

* supply
VDD    vdd  0     pwl(0 0 10u {vdd})

* bias block with consumer masters
VMREF  vdd  iref_src 0
IREF   iref_src iref dc 10u
VPIN   vdd  vpin  0
XDUT   vpin 0 iref ib_ota ib_sf ib_buf bias

XPOTA  ib_ota ib_ota ota_src vdd sg13_hv_pmos w=8u l=1u
XPSF   ib_sf  ib_sf  sf_src  vdd sg13_hv_pmos w=8u l=1u
XPBUF  ib_buf ib_buf buf_src vdd sg13_hv_pmos w=8u l=1u
VMOTA  vdd  ota_src 0
VMSF   vdd  sf_src  0
VMBUF  vdd  buf_src 0

* compliance copy, outputs held at 0.7 V
IREFC  vdd  irefc dc 10u
XCOMP  vdd  0 irefc low_ota low_sf low_buf bias
VLOTA  low_ota 0 0.7
VLSF   low_sf  0 0.7
VLBUF  low_buf 0 0.7

.control
save vdd ib_ota i(VPIN) i(VMREF) i(VMOTA) i(VMSF) i(VMBUF) i(VLOTA) i(VLSF) i(VLBUF)
tran 20n 40u

meas tran ota_a    avg i(VMOTA) from=35u to=40u
meas tran sf_a     avg i(VMSF)  from=35u to=40u
meas tran buf_a    avg i(VMBUF) from=35u to=40u
meas tran pin_a    avg i(VPIN)  from=35u to=40u
meas tran ref_a    avg i(VMREF) from=35u to=40u
meas tran ota_07_a avg i(VLOTA) from=35u to=40u
meas tran sf_07_a  avg i(VLSF)  from=35u to=40u
meas tran buf_07_a avg i(VLBUF) from=35u to=40u
meas tran master_v avg v(ib_ota) from=35u to=40u
meas tran vdd_v    avg v(vdd)    from=35u to=40u

let ib_ota_ua      = ota_a*1e6
let ib_sf_ua       = sf_a*1e6
let ib_buf_ua      = buf_a*1e6
let ib_ota_07_ua   = -ota_07_a*1e6
let ib_sf_07_ua    = -sf_07_a*1e6
let ib_buf_07_ua   = -buf_07_a*1e6
let master_drop_v  = vdd_v - master_v

* Supply current counts IREF, which comes from VDD, and the block's own VDD pin.
let bias_supply_ua = (pin_a + ref_a)*1e6

echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_sf_ua = $&ib_sf_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "ib_ota_07_ua = $&ib_ota_07_ua"
echo "ib_sf_07_ua = $&ib_sf_07_ua"
echo "ib_buf_07_ua = $&ib_buf_07_ua"
echo "master_drop_v = $&master_drop_v"
.endc

.end
