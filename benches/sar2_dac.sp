sar2_dac sampling, trial settling and tracking resistance
* ---------------------------------------------------------------------------
* sar2_dac.sp   stage-2 DAC sampling and settling testbench
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

vdd    vsup 0 {vdd}
rvdd   vsup vdd 1

* Reference pins with the decoupling that refs provides
vrefls rls 0 {vrefl}
rrefl  rls vrefl 50
crefl  vrefl 0 10p
vrefhs rhs 0 {vrefh}
rrefh  rhs vrefh 50
crefh  vrefh 0 10p

* Stand-in for the filtered vcm_s
vcms   rcm 0 {vcm}
rcms   rcm vcm_s 2k
ccms   vcm_s 0 5p

* ---------------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------------
* Three 150 ns frames with vout at 0.3, 0.8 and 1.3 V. In each, top opens at
* 60 ns and trk at 63 ns, en rises with the MSB trial at 67 ns, the b5 trial
* comes at 92 ns and the code nearest vout (0, 64, 127) at 117 ns. Plates
* return to VREFL at 137 ns, then top, en and trk go back to tracking.

vvout  vsrc 0 pwl(0 0.3 155n 0.3 156n 0.8 305n 0.8 306n 1.3)
rvout  vsrc vout 2k

vtop   topsrc 0 pwl(0 {vdd}
+ 60n {vdd} 61n 0 140n 0 141n {vdd}
+ 210n {vdd} 211n 0 290n 0 291n {vdd}
+ 360n {vdd} 361n 0 440n 0 441n {vdd})
vtrk   trksrc 0 pwl(0 0 5n 0 6n {vdd}
+ 63n {vdd} 64n 0 145n 0 146n {vdd}
+ 213n {vdd} 214n 0 295n 0 296n {vdd}
+ 363n {vdd} 364n 0 445n 0 446n {vdd})
ven    ensrc 0 pwl(0 0
+ 67n 0 68n {vdd} 143n {vdd} 144n 0
+ 217n 0 218n {vdd} 293n {vdd} 294n 0
+ 367n 0 368n {vdd} 443n {vdd} 444n 0)

* Trial codes: 64, 32, 0 at 0.3 V; 64, 96, 64 at 0.8 V; 64, 96, 127 at 1.3 V
vb6    b6src 0 pwl(0 0
+ 65n 0 66n {vdd} 92n {vdd} 93n 0
+ 215n 0 216n {vdd} 287n {vdd} 288n 0
+ 365n 0 366n {vdd} 437n {vdd} 438n 0)
vb5    b5src 0 pwl(0 0
+ 92n 0 93n {vdd} 117n {vdd} 118n 0
+ 242n 0 243n {vdd} 267n {vdd} 268n 0
+ 392n 0 393n {vdd} 437n {vdd} 438n 0)
vblow  blsrc 0 pwl(0 0 417n 0 418n {vdd} 437n {vdd} 438n 0)

rtop topsrc top 50
rtrk trksrc trk 50
ren  ensrc  en  50
rb6  b6src  b6  50
rb5  b5src  b5  50
rb4  blsrc  b4  50
rb3  blsrc  b3  50
rb2  blsrc  b2  50
rb1  blsrc  b1  50
rb0  blsrc  b0  50

xdut vdd 0 vout vrefl vrefh vcm_s top2 vr2 top trk en b6 b5 b4 b3 b2 b1 b0 sar2_dac

* Comparator 2 input estimates
ctop2 top2 0 20f
cvr2  vr2  0 20f

* ---------------------------------------------------------------------------
* Tracking resistance fixture
* ---------------------------------------------------------------------------
* A second copy tracks a 50 mV/ns ramp. The MSB plate lags vout by R C S
* and the array draws C S, so their ratio is the parallel resistance of the
* tracking path (slightly low, because the switches' vout-side junctions and
* the boost bottom plate draw current without lag). It has its own vcm_s
* stand-in, which the ramp would otherwise disturb.

vramp  rmpsrc 0 pwl(0 0.2 20n 0.2 44n 1.4)
rramp  rmpsrc rmpin 50
vsense rmpin vout_r 0
vtrkr  trkrsrc 0 pwl(0 0 5n 0 6n {vdd})
rtrkr  trkrsrc trk_r 50
rtopr  vdd top_r 50
vcmr   rcmr 0 {vcm}
rcmr   rcmr vcm_r 2k
ccmr   vcm_r 0 5p
xron vdd 0 vout_r vrefl vrefh vcm_r top2_r vr2_r top_r trk_r 0 0 0 0 0 0 0 0 sar2_dac
ctop2r top2_r 0 20f
cvr2r  vr2_r  0 20f

.control
set num_threads=1
save v(top2) v(vr2) v(en) v(b5) v(b4) v(vout_r) v(xron.p6) i(vsense)
tran 0.02n 450n

* ---------------------------------------------------------------------------
* Tracking resistance at five levels
* ---------------------------------------------------------------------------

let ron = vector(5)
let ron_ok = 1
let level = 0
foreach vlev 0.3 0.55 0.8 1.05 1.3
  let t_cross = -1
  meas tran t_cross when v(vout_r)=$vlev rise=1 from=20n
  if t_cross > 0
    let t_end = t_cross + 0.1n
    let v_out = -1
    let v_plate = -1
    let i_in = 1
    meas tran v_out find v(vout_r) at=$&t_cross
    meas tran v_plate find v(xron.p6) at=$&t_cross
    meas tran i_in avg i(vsense) from=$&t_cross to=$&t_end
    if v_out > 0 and v_plate > 0 and i_in > 0
      let ron[$&level] = (v_out - v_plate) / i_in
    else
      let ron_ok = 0
    end
  else
    let ron_ok = 0
  end
  let level = level + 1
end
if ron_ok > 0
  let ron_trk_max_ohm = vecmax(ron)
  let ron_trk_min_ohm = vecmin(ron)
  let ron_trk_spread_pct = 100 * (ron_trk_max_ohm / ron_trk_min_ohm - 1)
  print ron
  print ron_trk_max_ohm ron_trk_spread_pct
end

* ---------------------------------------------------------------------------
* Sampling and settling, one frame a level
* ---------------------------------------------------------------------------
* Settling is taken 5 ns after each trial's pin edge against the level just
* before the next edge. The sampled level is read on the trial nearest vout,
* where top2 sits close to vr2, with the gain to top2 from the b5 step.

let settle = vector(9)
let sample = vector(3)
let frame_ok = 1
let frame = 0
foreach t0 0 150n 300n
  let t_msb = -1
  let t_b5 = -1
  let t_last = -1
  let v_msb = -1
  let v_b5 = -1
  let v_last = -1
  let top_msb = -1
  let top_b5 = -1
  let top_last = -1
  let ref_last = -1
  let t_from1 = $t0 + 66n
  let t_from2 = $t0 + 91n
  let t_from3 = $t0 + 116n
  meas tran t_msb when v(en)=0.9 rise=1 from=$&t_from1
  meas tran t_b5 when v(b5)=0.9 rise=1 from=$&t_from2
  if frame < 2
    meas tran t_last when v(b5)=0.9 fall=1 from=$&t_from3
  else
    meas tran t_last when v(b4)=0.9 rise=1 from=$&t_from3
  end
  if t_msb > 0 and t_b5 > 0 and t_last > 0
    let t_msb5 = t_msb + 5n
    let t_b55 = t_b5 + 5n
    let t_last5 = t_last + 5n
    let t_end1 = $t0 + 91.5n
    let t_end2 = $t0 + 116.5n
    let t_end3 = $t0 + 136.5n
    meas tran v_msb find v(top2) at=$&t_msb5
    meas tran v_b5 find v(top2) at=$&t_b55
    meas tran v_last find v(top2) at=$&t_last5
    meas tran top_msb find v(top2) at=$&t_end1
    meas tran top_b5 find v(top2) at=$&t_end2
    meas tran top_last find v(top2) at=$&t_end3
    meas tran ref_last find v(vr2) at=$&t_end3
  end
  if v_msb > 0 and v_b5 > 0 and v_last > 0 and top_msb > 0 and top_b5 > 0 and top_last > 0 and ref_last > 0
    let step = 0.25
    let plates_last = 0.8
    if frame = 0
      let step = -0.25
      let plates_last = 0.3
    end
    if frame = 2
      let plates_last = 0.3 + 127 / 128
    end
    let alpha = (top_b5 - top_msb) / step
    let lsb_top = alpha / 128
    let index = 3 * frame
    let settle[$&index] = abs(v_msb - top_msb) / lsb_top
    let index = 3 * frame + 1
    let settle[$&index] = abs(v_b5 - top_b5) / lsb_top
    let index = 3 * frame + 2
    let settle[$&index] = abs(v_last - top_last) / lsb_top
    let vout_level = 0.3 + 0.5 * frame
    let sample[$&frame] = (plates_last + (ref_last - top_last) / alpha - vout_level) * 128
  else
    let frame_ok = 0
  end
  let frame = frame + 1
end
if frame_ok > 0
  print settle sample
  let settle_lsb = vecmax(settle)
  let sample_err_lsb = vecmax(abs(sample))
  print settle_lsb sample_err_lsb
end
.endc

.end
