bias testbench
* ------------------------------------------------------------------------------
* bias.spice
* Bias currents and compliance
* ------------------------------------------------------------------------------

* supply
VDD    vdd  0     pwl(0 0 10u {vdd})

* master and outputs with consumer masters
VMREF  vdd  iref_src 0
IREF   iref_src iref dc 10u
XMAST  0 iref gate bias_master
XOTA   0 iref gate ib_ota bias_output
XSF1   0 iref gate ib_sf  bias_output
XSF2   0 iref gate ib_sf  bias_output
XBUF   0 iref gate ib_buf bias_output

XPOTA  ib_ota ib_ota ota_src vdd sg13_hv_pmos w=8u l=1u
XPSF   ib_sf  ib_sf  sf_src  vdd sg13_hv_pmos w=8u l=1u
XPBUF  ib_buf ib_buf buf_src vdd sg13_hv_pmos w=8u l=1u
VMOTA  vdd  ota_src 0
VMSF   vdd  sf_src  0
VMBUF  vdd  buf_src 0

* compliance copy, outputs held at 0.7 V
IREFC  vdd  irefc dc 10u
XMASTC 0 irefc gatec bias_master
XOTAC  0 irefc gatec low_ota bias_output
XSFC1  0 irefc gatec low_sf  bias_output
XSFC2  0 irefc gatec low_sf  bias_output
XBUFC  0 irefc gatec low_buf bias_output
VLOTA  low_ota 0 0.7
VLSF   low_sf  0 0.7
VLBUF  low_buf 0 0.7

.control
save vdd ib_ota i(VMREF) i(VMOTA) i(VMSF) i(VMBUF) i(VLOTA) i(VLSF) i(VLBUF)
tran 20n 40u

meas tran ota_a    avg i(VMOTA) from=35u to=40u
meas tran sf_a     avg i(VMSF)  from=35u to=40u
meas tran buf_a    avg i(VMBUF) from=35u to=40u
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

echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_sf_ua = $&ib_sf_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_ota_07_ua = $&ib_ota_07_ua"
echo "ib_sf_07_ua = $&ib_sf_07_ua"
echo "ib_buf_07_ua = $&ib_buf_07_ua"
echo "master_drop_v = $&master_drop_v"
.endc

.end
