read-level buffer loop stability
.include ../build/spice/tapox_rlbuf.spice
.include ../build/spice/tapox_bias.spice

.param iload_light=15u iload_mid=80u iload_heavy=440u

* supplies and pins
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vread vread_drive 0 0.1
rread vread_drive vread 10k

xbias vcln vmid ibias vrl en vdd 0 tapox_bias
xbuf vread vrl ibias en vdd 0 tapox_rlbuf

* fuse-gate lines through the word drivers, and the read load
cline vrl 0 320f
iload vdd vrl dc {iload_light} pwl(0 {iload_light} 2u {iload_light} 2.001u {iload_mid} 6u {iload_mid} 6.001u {iload_heavy} 10u {iload_heavy} 10.001u {iload_light})

* loop probe: a floating current across the 10k feedback resistor injects a series voltage at the input gate
iprobe vrl xbuf.fb dc 0 ac 1

.control
set num_threads=1
save vrl xbuf.fb xbuf.out

let pm_all = vector(3)
let fu_all = vector(3)
let vrl_all = vector(3)
let gate_all = vector(3)
let dc_all = vector(3)
let loads = vector(3)
let loads[0] = 15u
let loads[1] = 80u
let loads[2] = 440u
let k = 0
while k < 3
  alter iload dc = loads[k]
  op
  let vrl_all[k] = v(vrl)
  let gate_all[k] = v(xbuf.out)
  ac dec 40 100 1g
  let loopgain = -v(vrl)/v(xbuf.fb)
  let mag = abs(loopgain)
  let ph = 180/pi*cph(loopgain)
  let n = length(mag)
  let pm = 0
  let fu = 0
  let i = 0
  while i < n - 1
    if mag[i] >= 1
      if mag[i+1] < 1
        let w = (ln(mag[i])) / (ln(mag[i]) - ln(mag[i+1]))
        let fu = real(frequency[i]) * exp(w * ln(real(frequency[i+1]) / real(frequency[i])))
        let pm = 180 + ph[i] + w * (ph[i+1] - ph[i])
      end
    end
    let i = i + 1
  end
  let dcgain = mag[0]
  let dc_all[k] = dcgain
  if dcgain < 10
    let pm = 0
  end
  if abs(vrl_all[k] - 0.1) > 5m
    let pm = 0
  end
  let pm_all[k] = pm
  let fu_all[k] = fu
  let k = k + 1
end

let pm_light_deg = pm_all[0]
let pm_mid_deg = pm_all[1]
let pm_heavy_deg = pm_all[2]
let phase_margin_deg = pm_light_deg
if pm_mid_deg < phase_margin_deg
  let phase_margin_deg = pm_mid_deg
end
if pm_heavy_deg < phase_margin_deg
  let phase_margin_deg = pm_heavy_deg
end
let fu_light_mhz = fu_all[0]/1e6
let fu_mid_mhz = fu_all[1]/1e6
let fu_heavy_mhz = fu_all[2]/1e6
let vrl_light_mv = vrl_all[0]*1e3
let vrl_heavy_mv = vrl_all[2]*1e3
let gate_heavy_mv = gate_all[2]*1e3
echo "pm_light_deg = $&pm_light_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "fu_light_mhz = $&fu_light_mhz"
echo "fu_mid_mhz = $&fu_mid_mhz"
echo "fu_heavy_mhz = $&fu_heavy_mhz"
echo "vrl_light_mv = $&vrl_light_mv"
echo "vrl_heavy_mv = $&vrl_heavy_mv"
echo "gate_heavy_mv = $&gate_heavy_mv"
let dc_light_db = 20*log10(dc_all[0])
let dc_heavy_db = 20*log10(dc_all[2])
echo "dc_light_db = $&dc_light_db"
echo "dc_heavy_db = $&dc_heavy_db"
echo "phase_margin_deg = $&phase_margin_deg"

* load steps: light to mid at 2 us, mid to heavy at 6 us, heavy to light at 10 us
tran 2n 14u
linearize v(vrl)
let t = time
let v = v(vrl)
let steps = vector(3)
let steps[0] = 2u
let steps[1] = 6u
let steps[2] = 10u
let peak_all = vector(3)
let dev_all = vector(3)
let k = 0
while k < 3
  let ts = steps[k]
  let te = ts + 4u
  let before = (t ge ts - 0.2u) & (t lt ts)
  let after = (t ge te - 0.2u) & (t le te)
  let step = (t ge ts) & (t le te)
  let settle = (t ge ts + 1.5u) & (t le te)
  let v_before = mean(v*before)/mean(before)
  let v_final = mean(v*after)/mean(after)
  let hi = vecmax(v*step + (step-1)*10)
  let lo = vecmin(v*step + (1-step)*10)
  let pair = vector(2)
  let pair[0] = abs(hi - v_before)
  let pair[1] = abs(lo - v_before)
  let peak_all[k] = 1e3*vecmax(pair)
  let s_hi = vecmax(v*settle + (settle-1)*10)
  let s_lo = vecmin(v*settle + (1-settle)*10)
  let pair[0] = abs(s_hi - v_final)
  let pair[1] = abs(s_lo - v_final)
  let dev_all[k] = 1e3*vecmax(pair)
  if abs(v_before - 0.1) > 5m
    let dev_all[k] = 1e3
  end
  let k = k + 1
end
let step_up_peak_mv = peak_all[0]
let step_heavy_peak_mv = peak_all[1]
let step_down_peak_mv = peak_all[2]
let step_settled_mv = vecmax(dev_all)
echo "step_up_peak_mv = $&step_up_peak_mv"
echo "step_heavy_peak_mv = $&step_heavy_peak_mv"
echo "step_down_peak_mv = $&step_down_peak_mv"
echo "step_settled_mv = $&step_settled_mv"
.endc
.end
