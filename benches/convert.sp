beazc convert: whole converter with the logic in d_cosim, six DC inputs
* ---------------------------------------------------------------------------
* convert.sp   whole converter, six DC inputs at 2 MS/s
* ---------------------------------------------------------------------------

.include $ROOT/benches/frame.inc

* Supply, 1 ohm
vsup vdd_src 0 {vdd}
rsup vdd_src vdda 1

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* Frame f starts (h0) at 60 ns + 500 ns x f, from the operating point with
* the logic just out of reset. Inputs alternate high and low. Each step
* lands during track (h1), except the step into frame 1, which lands at h12
* of frame 0: stage 2 then samples frame 0's vout of about 0.77 V, just
* below its first level, while vx joins vcm_s and the plates swing to
* 0.96 V.
.param vin0 = 0.4962
.param vin1 = 0.9612
.param vin2 = 0.00312
.param vin3 = 0.53275
.param vin4 = 0.27975
.param vin5 = 0.7133

vin_src vin_pin 0 pwl(0 {vin0}
+  360n {vin0} 362n {vin1}
+ 1085n {vin1} 1087n {vin2}
+ 1585n {vin2} 1587n {vin3}
+ 2085n {vin3} 2087n {vin4}
+ 2585n {vin4} 2587n {vin5})
rvin vin_pin vin 500
.csparam vin0 = {vin0}
.csparam vin1 = {vin1}
.csparam vin2 = {vin2}
.csparam vin3 = {vin3}
.csparam vin4 = {vin4}
.csparam vin5 = {vin5}

* ---------------------------------------------------------------------------
* Time step at the strobes
* ---------------------------------------------------------------------------
* Each strobe's rising edge opens a window of about 2 ns, a high-pass of the
* two strobes, in which a further forcing capacitor holds the step near a
* twelfth of strobe_period while the comparators regenerate. Stage 2's sample
* of vout sets the code, so a window from the fall of s2_top at the pin to
* a few ns after s2_top_o has fallen covers it too. step-check halves every
* period.
.param strobe_period = 1.236n
bstb   stbw  0 v = (v(xcore.stb1) + v(xcore.stb2)) / {vdd}
cstbh  stbw  stbh 1p
rstbh  stbh  0 2k
bstbf  stbf  0 v = min(1, max(0, v(stbh))) * sin(6.2832 * time / {strobe_period})
cstbf  stbf  0 1p
bs2w   s2w   0 v = (1 - v(s2_top) / {vdd}) * v(xcore.s2_top_o) / {vdd}
rs2w   s2w   s2t 1k
cs2w   s2t   0 1p
bs2f   s2f   0 v = min(1, max(v(s2w), 2 * v(s2t))) * sin(6.2832 * time / {sample_period})
cs2f   s2f   0 1p

* ---------------------------------------------------------------------------
* Stage-1 bits from the logic
* ---------------------------------------------------------------------------
adac_s1 [s1_b3_d s1_b2_d s1_b1_d s1_b0_d] [s1_b3 s1_b2 s1_b1 s1_b0] bridge_out

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
save v(code) v(xcore.vout) v(xcore.s2_top_o) i(vsup) i(vref_src) i(vcm_src) i(vrefl_src) i(vrefh_src) v(vdd_src) v(vref_src) v(vcm_src) v(vrefl_src) v(vrefh_src)
tran 1n 3270n 0 3.3n

* Codes, read at h8 of the frame after each input's own
let frame = 0
while frame <= 5
  let t_read = 760e-9 + 500e-9 * frame
  meas tran code_read find v(code) at=$&t_read
  let vin_now = vin0
  if frame = 1
    let vin_now = vin1
  end
  if frame = 2
    let vin_now = vin2
  end
  if frame = 3
    let vin_now = vin3
  end
  if frame = 4
    let vin_now = vin4
  end
  if frame = 5
    let vin_now = vin5
  end
  echo "sample $&frame $&vin_now $&code_read"
  let t_held = 555e-9 + 500e-9 * frame
  meas tran vout_held find v(xcore.vout) at=$&t_held
  echo "vout $&frame $&vout_held"
  let frame = frame + 1
end

* vout at each stage-2 sampling edge against 5 ns earlier
let worst_shift = 0
let edge = 2
while edge <= 7
  meas tran t_sample when v(xcore.s2_top_o)=0.9 fall=$&edge
  let t_before = t_sample - 5e-9
  meas tran vout_at_edge find v(xcore.vout) at=$&t_sample
  meas tran vout_before find v(xcore.vout) at=$&t_before
  let shift = abs(vout_at_edge - vout_before)
  if shift > worst_shift
    let worst_shift = shift
  end
  let edge = edge + 1
end
let vout_sample_shift_mv = worst_shift * 1000
print vout_sample_shift_mv

* Supply and reference power over frames 1 to 5
let p_vdd_w   = -v(vdd_src) * i(vsup)
let p_vref_w  = -v(vref_src) * i(vref_src)
let p_vcm_w   = -v(vcm_src) * i(vcm_src)
let p_vrefl_w = -v(vrefl_src) * i(vrefl_src)
let p_vrefh_w = -v(vrefh_src) * i(vrefh_src)
meas tran p_vdd   avg p_vdd_w   from=560n to=3060n
meas tran p_vref  avg p_vref_w  from=560n to=3060n
meas tran p_vcm   avg p_vcm_w   from=560n to=3060n
meas tran p_vrefl avg p_vrefl_w from=560n to=3060n
meas tran p_vrefh avg p_vrefh_w from=560n to=3060n
let power_mw = (p_vdd + p_vref + p_vcm + p_vrefl + p_vrefh) * 1000
print power_mw

* DC current of each reference, into the core
meas tran vref_ua  avg i(vref_src)  from=560n to=3060n
meas tran vcm_ua   avg i(vcm_src)   from=560n to=3060n
meas tran vrefl_ua avg i(vrefl_src) from=560n to=3060n
meas tran vrefh_ua avg i(vrefh_src) from=560n to=3060n
let vref_dc_ua  = -1e6 * vref_ua
let vcm_dc_ua   = -1e6 * vcm_ua
let vrefl_dc_ua = -1e6 * vrefl_ua
let vrefh_dc_ua = -1e6 * vrefh_ua
print vref_dc_ua vcm_dc_ua vrefl_dc_ua vrefh_dc_ua
.endc
.end
