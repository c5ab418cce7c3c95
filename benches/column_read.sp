tapox column reads of a 2 kOhm, a virgin and a 50 kOhm cell in both ranges
.include ../spice/tapox_column.spice
.include ../build/spice/tapox_bias.spice
.include ../build/spice/tapox_rlbuf.spice
.include ../build/spice/tapox_fgdrv.spice
.include ../build/spice/tapox_wsdrv.spice

* supplies and bench pins
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vread vread_src 0 0.1
rread vread_src vread 10k
ven en_src 0 pwl(0 0 4n 0 4.1n {vdd})
ren en_src en 100
vpp vpp_src 0 {vdd}
rpp vpp_src vpp 1k
vfgp fgp_src 0 0
rfgp fgp_src fgp 100
vinhb inhb_src 0 {vdd}
rinhb inhb_src inhb 100

* bias and read level
xbias vcln vmid ibias vrl en vdd 0 tapox_bias
xrlbuf vread vrl ibias en vdd 0 tapox_rlbuf

* controls: wake until 300 ns, then reads 0N 1N 2N 2V 0V 1V of 9 clocks of 4 ns from 304 ns
vsettle settle_src 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rsettle settle_src settle 100
vpre pre_src 0 pwl(0 0 304n 0 304.1n {vdd} 316n {vdd} 316.1n 0 340n 0 340.1n {vdd} 352n {vdd} 352.1n 0
+ 376n 0 376.1n {vdd} 388n {vdd} 388.1n 0 412n 0 412.1n {vdd} 424n {vdd} 424.1n 0
+ 448n 0 448.1n {vdd} 460n {vdd} 460.1n 0 484n 0 484.1n {vdd} 496n {vdd} 496.1n 0)
rpre pre_src pre 100
vcle cle_src 0 pwl(0 0 316n 0 316.1n {vdd} 332n {vdd} 332.1n 0 352n 0 352.1n {vdd} 368n {vdd} 368.1n 0
+ 388n 0 388.1n {vdd} 404n {vdd} 404.1n 0 424n 0 424.1n {vdd} 440n {vdd} 440.1n 0
+ 460n 0 460.1n {vdd} 476n {vdd} 476.1n 0 496n 0 496.1n {vdd} 512n {vdd} 512.1n 0)
rcle cle_src cle 100
vstb stb_src 0 pwl(0 0 328n 0 328.1n {vdd} 332n {vdd} 332.1n 0 364n 0 364.1n {vdd} 368n {vdd} 368.1n 0
+ 400n 0 400.1n {vdd} 404n {vdd} 404.1n 0 436n 0 436.1n {vdd} 440n {vdd} 440.1n 0
+ 472n 0 472.1n {vdd} 476n {vdd} 476.1n 0 508n 0 508.1n {vdd} 512n {vdd} 512.1n 0)
rstb stb_src stb 100
vpd pd_src 0 pwl(0 {vdd} 304n {vdd} 304.1n 0 332n 0 332.1n {vdd} 340n {vdd} 340.1n 0 368n 0 368.1n {vdd}
+ 376n {vdd} 376.1n 0 404n 0 404.1n {vdd} 412n {vdd} 412.1n 0 440n 0 440.1n {vdd}
+ 448n {vdd} 448.1n 0 476n 0 476.1n {vdd} 484n {vdd} 484.1n 0 512n 0 512.1n {vdd})
rpd pd_src pd 100
vrange range_src 0 pwl(0 0 408n 0 408.1n {vdd})
rrange range_src range 100
vwl0 wl0_src 0 pwl(0 0 304n 0 304.1n {vdd} 332n {vdd} 332.1n 0 448n 0 448.1n {vdd} 476n {vdd} 476.1n 0)
rwl0 wl0_src wl0 100
vwl1 wl1_src 0 pwl(0 0 340n 0 340.1n {vdd} 368n {vdd} 368.1n 0 484n 0 484.1n {vdd} 512n {vdd} 512.1n 0)
rwl1 wl1_src wl1 100
vwl2 wl2_src 0 pwl(0 0 376n 0 376.1n {vdd} 404n {vdd} 404.1n 0 412n 0 412.1n {vdd} 440n {vdd} 440.1n 0)
rwl2 wl2_src wl2 100
vwlidle wlidle_src 0 0
rwlidle wlidle_src wlidle 100

* word drivers: rows 0 to 2 read, the thirteen idle rows on one driver pair
xfgdrv0 fg0 wl0 fgp vrl vpp vdd 0 tapox_fgdrv
xwsdrv0 ws0 wl0 vdd 0 tapox_wsdrv
xfgdrv1 fg1 wl1 fgp vrl vpp vdd 0 tapox_fgdrv
xwsdrv1 ws1 wl1 vdd 0 tapox_wsdrv
xfgdrv2 fg2 wl2 fgp vrl vpp vdd 0 tapox_fgdrv
xwsdrv2 ws2 wl2 vdd 0 tapox_wsdrv
xfgdrvidle fgidle wlidle fgp vrl vpp vdd 0 tapox_fgdrv m=13
xwsdrvidle wsidle wlidle vdd 0 tapox_wsdrv m=13

* column
xcolumn fgidle fgidle fgidle fgidle fgidle fgidle fgidle fgidle fgidle fgidle fgidle fgidle fgidle fg2 fg1 fg0
+ wsidle wsidle wsidle wsidle wsidle wsidle wsidle wsidle wsidle wsidle wsidle wsidle wsidle ws2 ws1 ws0
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ vrl vcln vmid range pre cle stb settle pd inhb dout vdd 0 tapox_column
cdout dout 0 20f

* breakdown model: 2 kOhm, virgin and 50 kOhm on the read rows, the idle rows virgin
rcell0 fn0 fg0 2k
rcell1 fn1 fg1 10meg
rcell2 fn2 fg2 50k
rcell3 fn3 fgidle 10meg
rcell4 fn4 fgidle 10meg
rcell5 fn5 fgidle 10meg
rcell6 fn6 fgidle 10meg
rcell7 fn7 fgidle 10meg
rcell8 fn8 fgidle 10meg
rcell9 fn9 fgidle 10meg
rcell10 fn10 fgidle 10meg
rcell11 fn11 fgidle 10meg
rcell12 fn12 fgidle 10meg
rcell13 fn13 fgidle 10meg
rcell14 fn14 fgidle 10meg
rcell15 fn15 fgidle 10meg

.options klu

.control
set num_threads=1
save v(dout) v(vdd)
tran 0.1n 516n 0 0.1n

let t = time
let d = v(dout)
let half = v(vdd)[0] / 2
let count = length(t)
let index = vector(count)
compose expected values 1 0 1 0 1 0

* level before the first strobe
let after = t ge 328n
let k = vecmin(index * after + count * (1 - after))
let previous = d[k] gt half
let since = 304n

* each read: level 2 ns after release, and the strobe-to-half-swing delay where DOUT changes
let misreads = 0
let decision_ns = 0
let read = 0
while read < 6
  let start = 304n + read * 36n
  let strobe = start + 24n
  let sample = start + 30n
  let after = t ge sample
  let k = vecmin(index * after + count * (1 - after))
  let level = d[k]
  let bit = level gt half
  let wanted = expected[read]
  echo "read $&read: dout $&level V, bit $&bit, expected $&wanted"
  if bit ne wanted
    let misreads = misreads + 1
  end
  if bit ne previous
    let crossed = (t gt since) & (t le sample) & ((d gt half) eq bit)
    let k = vecmin(index * crossed + count * (1 - crossed))
    let crossing = t[k-1] + (half - d[k-1]) * (t[k] - t[k-1]) / (d[k] - d[k-1])
    let delay = (crossing - strobe) * 1e9
    if delay > decision_ns
      let decision_ns = delay
    end
  end
  let previous = bit
  let since = sample
  let read = read + 1
end

echo "misreads = $&misreads"
echo "decision_ns = $&decision_ns"
.endc
.end
