bias and read-level buffer start-up
.include ../build/spice/tapox_bias.spice
.include ../build/spice/tapox_rlbuf.spice

* eight columns lumped: normal references with their mirror diodes, verify references (full width,
* 20.1 kOhm) into VDD in place of their own diodes,
* idle bitline clamps, sense, hold and latch input nodes held on VMID between reads, and fuse-gate
* lines on VRL
.subckt columns vcln vmid vrl sr bn vdd vss
xdiode sr sr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0073 nrs=0.0073
xclampn sr vcln bn vss sky130_fd_pr__nfet_01v8 L=1 W=33.6 nf=8 ad=4.87 as=6.09 pd=35.92 ps=44.9 nrd=0.0086 nrs=0.0086
xcascn bn vdd fn vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=33.6 nf=8 ad=4.87 as=6.09 pd=35.92 ps=44.9 nrd=0.0086 nrs=0.0086
xresn fn vrl vss sky130_fd_pr__res_high_po W=5.52 L=425
xclampv vdd vcln bv vss sky130_fd_pr__nfet_01v8 L=1 W=33.6 nf=8 ad=4.87 as=6.09 pd=35.92 ps=44.9 nrd=0.0086 nrs=0.0086
xcascv bv vdd fv vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=29.84 nf=8 ad=4.33 as=5.41 pd=32.16 ps=40.2 nrd=0.0097 nrs=0.0097
xresv fv vrl vss sky130_fd_pr__res_high_po W=11.28 L=85.2
xclamp bl vcln bl vss sky130_fd_pr__nfet_01v8 L=1 W=33.6 nf=8 ad=4.87 as=6.09 pd=35.92 ps=44.9 nrd=0.0086 nrs=0.0086
cbl bl vss 1.6p
rbl bl vss 100meg
csense vmid vss 1.2p
clines vrl vss 320f
.ends

* supply ramp: VDD rises in 1 us with EN tied to it
vdd_ramp vdd_ramp 0 dc {vdd} pwl(0 0 1u {vdd})
ren_ramp vdd_ramp en_ramp 1k
vread_ramp vread_ramp_drive 0 0.1
rread_ramp vread_ramp_drive vread_ramp 10k
vibias_ramp ibias_ramp_buf ibias_ramp 0
xbias_ramp vcln_ramp vmid_ramp ibias_ramp vrl_ramp en_ramp vdd_ramp 0 tapox_bias
xbuf_ramp vread_ramp vrl_ramp ibias_ramp_buf en_ramp vdd_ramp 0 tapox_rlbuf
xcol_ramp vcln_ramp vmid_ramp vrl_ramp sr_ramp bn_ramp vdd_ramp 0 columns

* enable: VDD steady, EN low from the start, up at 1 us, down at 3 us, up again at 6 us
vdd vdd 0 {vdd}
ven en_drive 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd})
ren en_drive en 1k
vread vread_drive 0 0.1
rread vread_drive vread 10k
vsupply_bias vdd vdd_bias 0
vsupply_buf vdd vdd_buf 0
vibias ibias_buf ibias_bias 0
xbias vcln vmid ibias_bias vrl en vdd_bias 0 tapox_bias
xbuf vread vrl ibias_buf en vdd_buf 0 tapox_rlbuf
xcol vcln vmid vrl sr bn vdd 0 columns

.control
set num_threads=1
save vrl vcln vmid sr bn vsupply_bias#branch vsupply_buf#branch vibias#branch vrl_ramp vcln_ramp vmid_ramp vibias_ramp#branch

* final levels: the operating point takes VDD and EN at their dc values
let final = vector(8)
op
let final[0] = v(vrl)
let final[1] = v(vcln)
let final[2] = v(vmid)
let final[3] = i(vibias)
let final[4] = v(sr)
let final[5] = v(bn)
let final[6] = i(vsupply_bias)
let final[7] = i(vsupply_buf)

tran 1n 7.5u
let t = time
let ok = 1
if final[3] < 1u
  let ok = 0
end
if abs(final[0] - 0.1) > 5m
  let ok = 0
end
if vecmax(t) < 7.49u
  let ok = 0
end

* out of band: VRL, VCLN and VMID by 5 mV, IBIAS by 2 %
let out_vrl = abs(v(vrl) - final[0]) gt 5m
let out_vcln = abs(v(vcln) - final[1]) gt 5m
let out_vmid = abs(v(vmid) - final[2]) gt 5m
* branch currents ring from point to point under trapezoidal integration: average adjacent points
let n = length(t)
let ts = t[1,n-1]
let ibias_smooth = 0.5*(vibias#branch[1,n-1] + vibias#branch[0,n-2])
let ibias_ramp_smooth = 0.5*(vibias_ramp#branch[1,n-1] + vibias_ramp#branch[0,n-2])
let out_ibias = abs(ibias_smooth - final[3]) gt 0.02*final[3]
let out_ibias_ramp = abs(ibias_ramp_smooth - final[3]) gt 0.02*final[3]
let out_ramp = (abs(v(vrl_ramp) - final[0]) gt 5m) | (abs(v(vcln_ramp) - final[1]) gt 5m)
let out_ramp = out_ramp | (abs(v(vmid_ramp) - final[2]) gt 5m)

* settling after each EN edge (1 us from the dc off state, 6 us after 3 us off) and after the ramp
let wake = (t gt 1u) & (t lt 3u)
let rewake = t gt 6u
let wake_s = (ts gt 1u) & (ts lt 3u)
let rewake_s = ts gt 6u
let out_any = out_vrl | out_vcln | out_vmid
let settle = vector(12)
let settle[0] = vecmax(t*out_vrl*wake) - 1u
let settle[1] = vecmax(t*out_vrl*rewake) - 6u
let settle[2] = vecmax(t*out_vcln*wake) - 1u
let settle[3] = vecmax(t*out_vcln*rewake) - 6u
let settle[4] = vecmax(t*out_vmid*wake) - 1u
let settle[5] = vecmax(t*out_vmid*rewake) - 6u
let settle[6] = vecmax(ts*out_ibias*wake_s) - 1u
let settle[7] = vecmax(t*out_any*wake) - 1u
let settle[8] = vecmax(t*out_any*rewake) - 6u
let settle[9] = vecmax(ts*out_ibias*rewake_s) - 6u
let settle[10] = vecmax(t*out_ramp) - 1u
let settle[11] = vecmax(ts*out_ibias_ramp) - 1u
let settle = 1e9*settle*(settle gt 0)
let t_vrl_en_ns = vecmax(settle[0,1])
let t_vcln_en_ns = vecmax(settle[2,3])
let t_vmid_en_ns = vecmax(settle[4,5])
let pair = vector(2)
let pair[0] = settle[6]
let pair[1] = settle[9]
let t_ibias_en_ns = vecmax(pair)
let t_wake_ns = vecmax(settle[6,7])
let t_rewake_ns = vecmax(settle[8,9])
let t_en_ns = vecmax(settle[6,9])
let t_vdd_ns = vecmax(settle[10,11])
if t_en_ns > 200
  let ok = 0
end
if t_vdd_ns > 3000
  let ok = 0
end
let vrl_peak_mv = 1e3*vecmax(v(vrl_ramp))
let vrl_en_peak_mv = 1e3*vecmax(v(vrl)*(t gt 1u))

* supply currents, EN low (leakage only) and on
let off = ((t ge 0.2u) & (t le 0.95u)) | ((t ge 4u) & (t le 5.95u))
let on = t ge 7.2u
let idd = vsupply_bias#branch + vsupply_buf#branch
let idd_off_na = 1e9*mean(idd*off)/mean(off)
let idd_bias_ua = 1e6*mean(vsupply_bias#branch*on)/mean(on)
let idd_rlbuf_ua = 1e6*mean(vsupply_buf#branch*on)/mean(on)
let vrl_off_mv = 1e3*vecmax(v(vrl)*off)
if idd_off_na > 500
  let ok = 0
end

let vrl_mv = 1e3*final[0]
let vcln_mv = 1e3*final[1]
let vmid_mv = 1e3*final[2]
let ibias_ua = 1e6*final[3]
let sr_vmid_mv = 1e3*(final[4] - final[2])
let vd_mv = 1e3*(final[5] - final[0])
let started = ok
echo "vrl_mv = $&vrl_mv"
echo "vcln_mv = $&vcln_mv"
echo "vmid_mv = $&vmid_mv"
echo "sr_vmid_mv = $&sr_vmid_mv"
echo "vd_mv = $&vd_mv"
echo "ibias_ua = $&ibias_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_rlbuf_ua = $&idd_rlbuf_ua"
echo "idd_off_na = $&idd_off_na"
echo "vrl_off_mv = $&vrl_off_mv"
echo "vrl_peak_mv = $&vrl_peak_mv"
echo "vrl_en_peak_mv = $&vrl_en_peak_mv"
echo "t_vrl_en_ns = $&t_vrl_en_ns"
echo "t_vcln_en_ns = $&t_vcln_en_ns"
echo "t_vmid_en_ns = $&t_vmid_en_ns"
echo "t_ibias_en_ns = $&t_ibias_en_ns"
echo "t_wake_ns = $&t_wake_ns"
echo "t_rewake_ns = $&t_rewake_ns"
echo "t_en_ns = $&t_en_ns"
echo "t_vdd_ns = $&t_vdd_ns"
echo "started = $&started"
.endc
.end
