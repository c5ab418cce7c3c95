preamp output select, one operating point a range
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/build/spice/tapox_preamp.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vrange range 0 0
vcle cle 0 {vdd}
vsettle settle 0 0
iref srn 0 0.95u
iverify srv 0 9.5u
evmid vmid 0 srn 0 1
xdut sn srn srv vmid range cle settle vdd 0 tapox_preamp
ehold hold 0 srn 0 1
vmeter hold sn 0

.control
set num_threads=1
* each operating point is a plot of its own, so each figure is printed before the next
op
let normal_ua = -i(vmeter) * 1e6
echo "normal_ua = $&normal_ua"
alter vrange dc = 1.8
op
let verify_ua = -i(vmeter) * 1e6
echo "verify_ua = $&verify_ua"
alter vrange dc = 0
alter vcle dc = 0
op
let idle_ua = -i(vmeter) * 1e6
echo "idle_ua = $&idle_ua"
echo "bisect run complete"
.endc
.end
