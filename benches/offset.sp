tapox preamp input-referred offset, normal range
.include ../build/spice/tapox_preamp.spice

vsupply vdd 0 {vdd}
vrange range 0 0
vsettle settle 0 0
vcle cle 0 {vdd}
iref srn 0 0.95u
iverify srv 0 9.5u
* bench fixture: VMID, which gates the output catches, sits at the diode level as in the column
evmid vmid 0 srn 0 1
xdut sn srn srv vmid range cle settle vdd 0 tapox_preamp
* bench fixture: the output is held at the diode level, so both sides see the same drain voltage
ehold hold 0 srn 0 1
vmeter hold sn 0

.control
set num_threads=1
dc iref 0.95u 0.9595u 0.0095u
let gm = (0.0095e-6) / (v(srn)[0] - v(srn)[1])
let gm_us = gm * 1e6
let ratio_error_pct = (-i(vmeter)[0] / 0.95e-6 - 1) * 100
let offset_mv = (-i(vmeter)[0] - 0.95e-6) / gm * 1000
echo "gm_us = $&gm_us"
echo "ratio_error_pct = $&ratio_error_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
