resamp ramp, preset and stop on the real C1/C2 load
* ---------------------------------------------------------------------------
* resamp.sp   ramp rate, preset and overshoot testbench
* ---------------------------------------------------------------------------

.param target_high = 1.33
.param target_low  = 0.35

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

vdd    vsup 0 {vdd}
rvdd   vsup vdd 1

vrefha rha 0 {vrefh}
rrefha rha vrefha 50
crefha vrefha 0 10p
vrefhb rhb 0 {vrefh}
rrefhb rhb vrefhb 50
crefhb vrefhb 0 10p

vcmsrc rcm 0 {vcm}
rcm    rcm vcmpin 50
ccm    vcmpin 0 10p

vref   rref 0 {vref}
rref   rref vrefpin 50
cref   vrefpin 0 10p

* Stand-ins for the filtered copies and the 0.25 V tap in refs
vrls   rls 0 {vrefl}
rrls   rls vrefl_s 2k
crls   vrefl_s 0 5p
vpres  rpre 0 0.25
rpre   rpre vpre 8k
cpre   vpre 0 5p

* ---------------------------------------------------------------------------
* Controls, 1 ns edges into kit buffers
* ---------------------------------------------------------------------------

vhold  hsrc 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vpreset psrc 0 pwl(0 0 201n 0 202n {vdd} 225n {vdd} 226n 0)
vrun   rsrc 0 pwl(0 0 226n 0 227n {vdd})
vvxrst xsrc 0 pwl(0 {vdd} 150n {vdd} 151n 0)
rhold  hsrc hin 50
rpreset psrc pin 50
rrun   rsrc rin 50
rvxrst xsrc xin 50
xbhold hin 0 0 vdd vdd hold  sky130_fd_sc_hd__buf_2
xbpre  pin 0 0 vdd vdd pre   sky130_fd_sc_hd__buf_2
xbrun  rin 0 0 vdd vdd run   sky130_fd_sc_hd__buf_2
xbvx   xin 0 0 vdd vdd vxrst sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test, stopped at the high target
* ---------------------------------------------------------------------------

vsupa vdd vdd_a 0
xduta vdd_a 0 vrefha vout_a vrefl_s vpre det_a hold pre run vbn_a vbp_a resamp

* C1/C2 with stage-1 code 7 on the bottom plates
xarra vx_a b8 b4 b2 b1 bd vout_a 0 caparray
xvxa  vx_a vxrst vcmpin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage-2 array stand-in, 0.34 pF
rs2a  vout_a s2a 1k
xs2a  vcmpin s2a sky130_fd_pr__cap_mim_m3_1 w=12.86 l=12.86

* Detector stand-in: a B-source threshold, a 1 ns RC and a kit inverter
* pair, so det rises about 1 ns after vout passes the target.
bcmpa cmpa 0 v = {vdd} * 0.5 * (1 + tanh((v(vout_a) - {target_high}) / 1e-3))
rdla  cmpa dlb_a 1k
cdla  dlb_a 0 1p
xdia  dlb_a 0 0 vdd vdd detb_a sky130_fd_sc_hd__inv_1
xdba  detb_a 0 0 vdd vdd det_a sky130_fd_sc_hd__inv_2

* Bias consumers, one mirror on each line
vmn   vmn 0 0.9
xmcn  vmn vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmp   vmp 0 0.9
xmcp  vmp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Device under test, stopped at the low target
* ---------------------------------------------------------------------------

xdutb vdd 0 vrefhb vout_b vrefl_s vpre det_b hold pre run vbn_b vbp_b resamp
xarrb vx_b b8 b4 b2 b1 bd vout_b 0 caparray
xvxb  vx_b vxrst vcmpin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rs2b  vout_b s2b 1k
xs2b  vcmpin s2b sky130_fd_pr__cap_mim_m3_1 w=12.86 l=12.86
bcmpb cmpb 0 v = {vdd} * 0.5 * (1 + tanh((v(vout_b) - {target_low}) / 1e-3))
rdlb  cmpb dlb_b 1k
cdlb  dlb_b 0 1p
xdib  dlb_b 0 0 vdd vdd detb_b sky130_fd_sc_hd__inv_1
xdbb  detb_b 0 0 vdd vdd det_b sky130_fd_sc_hd__inv_2

* Bottom plates, code 7
rb8 vssb b8 50
rb4 vrefpin b4 50
rb2 vrefpin b2 50
rb1 vrefpin b1 50
rbd vssb bd 50
vssb vssb 0 0

.control
set num_threads=1
save v(vout_a) v(vout_b) v(det_a) v(det_b) v(run) v(vpre) v(xduta.gout) v(xduta.gsink) v(xdutb.gout) v(xdutb.gsink) i(vrefha) i(vsupa) i(vmn) i(vmp)
tran 0.05n 495n

* Sentinels: a failed meas keeps the old value
let t_low = -1
let t_high = -1
let t_run = -1
let t_det = -1
let t_stop = -1
let t_stop_b = -1
let t_fine = -1
let t_fine_b = -1
let t_lo1 = -1
let t_lo2 = -1
let t_hi1 = -1
let t_hi2 = -1
let i_supply = -1
let v_final = -1
let v_final_low = -1
let v_preset = -1
let v_tap = -1
let i_bias = 1
let i_mn = 1
let i_mp = -1

meas tran t_low   when v(vout_a)=0.4 rise=1 from=227n
meas tran t_high  when v(vout_a)=1.2 rise=1 from=227n
meas tran t_run   when v(run)=0.9 rise=1 from=220n
meas tran t_det   when v(det_a)=0.9 rise=1 from=227n
meas tran t_stop  when v(xduta.gout)=0.9 rise=1 from=227n
meas tran t_stop_b when v(xdutb.gout)=0.9 rise=1 from=227n
meas tran t_fine  when v(xduta.gsink)=0.9 fall=1 from=227n
meas tran t_fine_b when v(xdutb.gsink)=0.9 fall=1 from=227n
meas tran t_lo1 when v(vout_a)=0.35 rise=1 from=227n
meas tran t_lo2 when v(vout_a)=0.45 rise=1 from=227n
meas tran t_hi1 when v(vout_a)=1.22 rise=1 from=227n
meas tran t_hi2 when v(vout_a)=1.32 rise=1 from=227n
meas tran v_final find v(vout_a) at=494n
meas tran v_final_low find v(vout_b) at=494n
meas tran v_preset find v(vout_a) at=225n
meas tran v_tap   find v(vpre) at=225n
meas tran i_bias  avg i(vrefha) from=150n to=200n
meas tran i_mn    avg i(vmn) from=150n to=200n
meas tran i_supply avg i(vsupa) from=150n to=200n
meas tran i_mp    avg i(vmp) from=150n to=200n

if t_low > 0 and t_high > t_low
  let ramp_mv_ns = 800 / ((t_high - t_low) * 1e9)
  print ramp_mv_ns
end
if t_run > 0 and t_det > t_run
  let run_to_det_ns = (t_det - t_run) * 1e9
  print run_to_det_ns
end
if t_det > 0 and t_stop > t_det
  let stop_delay_ns = (t_stop - t_det) * 1e9
  print stop_delay_ns
end
if t_lo2 > t_lo1 and t_lo1 > 0 and t_hi2 > t_hi1 and t_hi1 > 0
  let ramp_ratio = (t_lo2 - t_lo1) / (t_hi2 - t_hi1)
  print ramp_ratio
end

* Fine ramp: slope 1 to 3 ns after the coarse stop, and the last stop
let fine_ok = 0
if t_stop > 0 and t_fine > t_stop + 2.5e-9 and t_stop_b > 0 and t_fine_b > t_stop_b + 2.5e-9
  let fine_ok = 1
end
if fine_ok > 0
  let ta1 = t_stop + 0.5n
  let ta2 = t_stop + 2n
  let tb1 = t_stop_b + 0.5n
  let tb2 = t_stop_b + 2n
  meas tran va1 find v(vout_a) at=$&ta1
  meas tran va2 find v(vout_a) at=$&ta2
  meas tran vb1 find v(vout_b) at=$&tb1
  meas tran vb2 find v(vout_b) at=$&tb2
  let fine_mv_ns = (va1 - va2) / 1.5e-9 * 1e-6
  let fine_low_mv_ns = (vb1 - vb2) / 1.5e-9 * 1e-6
  let fine_ratio = fine_mv_ns / fine_low_mv_ns
  let fine_share = fine_mv_ns / ramp_mv_ns
  let last_stop_ns = t_fine * 1e9
  print fine_mv_ns fine_ratio fine_share last_stop_ns
end
if t_det > 0 and v_final > 0
  let overshoot_mv = (v_final - 1.33) * 1e3
  print overshoot_mv
end
if t_det > 0 and v_final > 0 and v_final_low > 0
  let overshoot_change_mv = (v_final - 1.33 - v_final_low + 0.35) * 1e3
  print overshoot_change_mv
end
if v_preset > 0 and v_tap > 0
  let preset_err_mv = (v_preset - v_tap) * 1e3
  print preset_err_mv
end
if i_bias < 0
  let bias_ua = -i_bias * 1e6
  print bias_ua
end
if i_supply > 0
  let vdd_ua = i_supply * 1e6
  print vdd_ua
end
if i_mn < 0 and i_mp > 0
  let mirror_n_ua = -i_mn * 1e6
  let mirror_p_ua = i_mp * 1e6
  print mirror_n_ua mirror_p_ua
end
.endc

.end
