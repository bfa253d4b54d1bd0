beazc power_up: supply ramp, reset, then the first conversions
* ---------------------------------------------------------------------------
* power_up.sp   VDD from 0 in 10 us, reset until 2 us later, six conversions
* ---------------------------------------------------------------------------
* VDD ramps from 0 at t = 0 to {vdd} at 10 us through the 1 ohm of the pin.
* The logic's reset is held until 12 us, 2 us after VDD is up, and the
* converter then converts six known DC inputs, the six of the convert bench,
* from frame 0, the first frame after reset.
*
* Supplies of everything around the core. In the other converter benches the
* d_cosim bridges drive fixed levels: 0 and {vdd}, the final supply, from
* t = 0. On a ramping supply that would put 1.8 V on the gates of the core's
* input buffers while their VDD is at a few hundred mV, a level that no logic
* on that supply can make. Here each logic output is a 0/1 bridge level
* times the ramping supply (the level of a flip-flop on vdda, held by the
* reset), driven into the core through a kit buffer on vdda, as the logic's
* own output cell would be. The logic is taken as held in its reset word
* from t = 0 by the reset alone; its inputs (clk_o, cmp1, cmp2) are read at
* the bridge's fixed 0.9 V, which is below VDD / 2 only while the reset
* holds the logic anyway. The output code's bridges keep fixed levels: they
* feed only the measures, read long after VDD is up.
*
* The references and VIN come from sources on the same supply: each ramps
* in proportion with VDD and reaches its value at 10 us (the control
* section turns core.inc's DC references into those ramps), so no pin rises
* above VDD. The clock of core.inc runs from t = 0 at its fixed 0 to {vdd}
* levels into the core's clock buffer on vdda; that pin is a gate.
*
* Frame f starts (h0) at the first rising clock edge after reset, t_first =
* 12.01 us, plus 500 ns x f. Its code is read at h8 of frame f + 1.

* Tolerance and forcing periods of convert (benches/frame.inc), as this
* bench also reads codes
.options reltol=1e-3 chgtol=1e-13 klu
.param approach_period = 1.236n
.param step_period     = 1.236n
.param sample_period   = 0.618n

.include $ROOT/benches/core.inc

* ---------------------------------------------------------------------------
* Supply, 1 ohm, ramped from 0
* ---------------------------------------------------------------------------
.param t_ramp = 10u
.param t_release = {t_ramp + 2u}
* first rising clock edge after the release (edges at 10 ns + 50 ns x k)
.param t_first = {t_release + 10n}
vsup vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rsup vdd_src vdda 1

* ---------------------------------------------------------------------------
* Logic in d_cosim; reset released at 12 us
* ---------------------------------------------------------------------------
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
aadc [clk_o rst_src cmp1 cmp2] [clk_d rst_d cmp1_d cmp2_d] bridge_in
alogic [clk_d rst_d cmp1_d cmp2_d]
+ [s1_top_d s1_track_d s1_b3_d s1_b2_d s1_b1_d s1_b0_d s1_half_d cmp1_en_d
+  amp_hold_d amp_preset_d amp_run_d s2_top_d s2_track_d
+  s2_b6_d s2_b5_d s2_b4_d s2_b3_d s2_b2_d s2_b1_d s2_b0_d cmp2_en_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d] logic
.model logic d_cosim simulation="$ROOT/build/rtl/beazc_cosim.so"
.model bridge_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.3n fall_delay=0.3n

* Control lines: a 0/1 level with the logic's 0.3 ns clock-to-output and
* edges, scaled to vdda, through a kit buffer on vdda
.model bridge_one dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=0.3n t_fall=0.3n
adac_ctl [s1_top_d s1_track_d s1_b3_d s1_b2_d s1_b1_d s1_b0_d s1_half_d cmp1_en_d
+  amp_hold_d amp_preset_d amp_run_d s2_top_d s2_track_d
+  s2_b6_d s2_b5_d s2_b4_d s2_b3_d s2_b2_d s2_b1_d s2_b0_d cmp2_en_d]
+ [s1_top_u s1_track_u s1_b3_u s1_b2_u s1_b1_u s1_b0_u s1_half_u cmp1_en_u
+  amp_hold_u amp_preset_u amp_run_u s2_top_u s2_track_u
+  s2_b6_u s2_b5_u s2_b4_u s2_b3_u s2_b2_u s2_b1_u s2_b0_u cmp2_en_u] bridge_one

.subckt logic_out u y vdd vss
bl l vss v = v(u, vss) * v(vdd, vss)
xb l vss vss vdd vdd y sky130_fd_sc_hd__buf_1
.ends logic_out
xo_s1_top     s1_top_u     s1_top     vdda 0 logic_out
xo_s1_track   s1_track_u   s1_track   vdda 0 logic_out
xo_s1_b3      s1_b3_u      s1_b3      vdda 0 logic_out
xo_s1_b2      s1_b2_u      s1_b2      vdda 0 logic_out
xo_s1_b1      s1_b1_u      s1_b1      vdda 0 logic_out
xo_s1_b0      s1_b0_u      s1_b0      vdda 0 logic_out
xo_s1_half    s1_half_u    s1_half    vdda 0 logic_out
xo_cmp1_en    cmp1_en_u    cmp1_en    vdda 0 logic_out
xo_amp_hold   amp_hold_u   amp_hold   vdda 0 logic_out
xo_amp_preset amp_preset_u amp_preset vdda 0 logic_out
xo_amp_run    amp_run_u    amp_run    vdda 0 logic_out
xo_s2_top     s2_top_u     s2_top     vdda 0 logic_out
xo_s2_track   s2_track_u   s2_track   vdda 0 logic_out
xo_s2_b6      s2_b6_u      s2_b6      vdda 0 logic_out
xo_s2_b5      s2_b5_u      s2_b5      vdda 0 logic_out
xo_s2_b4      s2_b4_u      s2_b4      vdda 0 logic_out
xo_s2_b3      s2_b3_u      s2_b3      vdda 0 logic_out
xo_s2_b2      s2_b2_u      s2_b2      vdda 0 logic_out
xo_s2_b1      s2_b1_u      s2_b1      vdda 0 logic_out
xo_s2_b0      s2_b0_u      s2_b0      vdda 0 logic_out
xo_cmp2_en    cmp2_en_u    cmp2_en    vdda 0 logic_out

* Output code, fixed levels, for the measures only
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0.9 input_load=1e-15
+ t_rise=0.3n t_fall=0.3n
adac_code [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] bridge_out
bcode code 0 v = 512*(v(dout9)>0.9) + 256*(v(dout8)>0.9) + 128*(v(dout7)>0.9) + 64*(v(dout6)>0.9)
+ + 32*(v(dout5)>0.9) + 16*(v(dout4)>0.9) + 8*(v(dout3)>0.9) + 4*(v(dout2)>0.9)
+ + 2*(v(dout1)>0.9) + (v(dout0)>0.9)

* ---------------------------------------------------------------------------
* Input, 500 ohm, ramped with VDD, then one DC level a frame
* ---------------------------------------------------------------------------
* The six inputs of the convert bench, in its order, each stepped at h1 of
* its own frame (t_first + 500 ns x f + 25 ns).
.param vin0 = 0.4962
.param vin1 = 0.9612
.param vin2 = 0.00312
.param vin3 = 0.53275
.param vin4 = 0.27975
.param vin5 = 0.7133
vin_src vin_pin 0 pwl(0 0 {t_ramp} {vin0}
+ {t_first + 525n} {vin0} {t_first + 527n} {vin1}
+ {t_first + 1025n} {vin1} {t_first + 1027n} {vin2}
+ {t_first + 1525n} {vin2} {t_first + 1527n} {vin3}
+ {t_first + 2025n} {vin3} {t_first + 2027n} {vin4}
+ {t_first + 2525n} {vin4} {t_first + 2527n} {vin5})
rvin vin_pin vin 500
.csparam vin0 = {vin0}
.csparam vin1 = {vin1}
.csparam vin2 = {vin2}
.csparam vin3 = {vin3}
.csparam vin4 = {vin4}
.csparam vin5 = {vin5}
.csparam ref_vref = {vref}
.csparam ref_vcm = {vcm}
.csparam ref_vrefl = {vrefl}
.csparam ref_vrefh = {vrefh}
.csparam t_ramp = {t_ramp}
.csparam t_release = {t_release}
.csparam t_first = {t_first}

* ---------------------------------------------------------------------------
* Time step at the strobes, as in convert.sp
* ---------------------------------------------------------------------------
.param strobe_period = 4n
bstb   stbw  0 v = (v(xcore.stb1) + v(xcore.stb2)) / {vdd}
cstbh  stbw  stbh 1p
rstbh  stbh  0 2k
bstbf  stbf  0 v = min(1, max(0, v(stbh))) * sin(6.2832 * time / {strobe_period})
cstbf  stbf  0 1p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.param t_stop = {t_first + 3210n}
.csparam t_stop = {t_stop}
.control
* References ramp with VDD: core.inc's DC sources become ramps to their values
alter @vref_src[pwl]  = [ 0 0 $&t_ramp $&ref_vref ]
alter @vcm_src[pwl]   = [ 0 0 $&t_ramp $&ref_vcm ]
alter @vrefl_src[pwl] = [ 0 0 $&t_ramp $&ref_vrefl ]
alter @vrefh_src[pwl] = [ 0 0 $&t_ramp $&ref_vrefh ]

save v(code) v(vdda) v(vdd_src) i(vsup) v(vref_pin) v(vrefh_pin) v(xcore.vout) v(xcore.det)
+ v(xcore.vbn) v(xcore.vbp) v(xcore.xzcd.xfe.pa) v(xcore.xzcd.pb) v(xcore.xzcd.vcas)
+ v(xcore.vcm_s) v(xcore.vrefl_s) v(xcore.vpre) v(xcore.xresamp.vramp)
tran 1n $&t_stop

* ---------------------------------------------------------------------------
* Bias nodes: value at the end of the ramp against the settled value, the
* value 10 ns before the reset is released (2 us after the ramp). A node
* has reached it when within 1 mV. settle_us is the last time before the
* release at which the node was more than 1 mV away, and bias_settle_us the
* latest of them; drift_500ns_mV is the node's move over the 500 ns before.
* ---------------------------------------------------------------------------
let t_end = t_ramp
let t_set = t_release - 10e-9
let t_early = t_release - 510e-9
let inwin = (time lt t_set)
let unsettled = 0
let drift_max = 0
let settle_max = 0
echo "bias node at_ramp_end_V settled_V error_mV settled_at_ramp_end settle_us drift_500ns_mV"
foreach node xcore.vbn xcore.vbp xcore.xzcd.xfe.pa xcore.xzcd.pb xcore.xzcd.vcas xcore.vcm_s xcore.vrefl_s xcore.vpre xcore.xresamp.vramp
  meas tran v_end find v($node) at=$&t_end
  meas tran v_set find v($node) at=$&t_set
  meas tran v_early find v($node) at=$&t_early
  let err_mv = 1000 * (v_end - v_set)
  let far = (abs(v($node) - v_set) gt 1e-3)
  let t_last = maximum(far * inwin * time)
  let settle_us = 1e6 * t_last
  let drift_mv = 1000 * abs(v_set - v_early)
  let ok = (abs(err_mv) le 1)
  if ok = 0
    let unsettled = unsettled + 1
  end
  if drift_mv gt drift_max
    let drift_max = drift_mv
  end
  if settle_us gt settle_max
    let settle_max = settle_us
  end
  echo "bias $node $&v_end $&v_set $&err_mv $&ok $&settle_us $&drift_mv"
end
let bias_unsettled = unsettled
let bias_drift_mv = drift_max
let bias_settle_us = settle_max
print bias_unsettled bias_drift_mv bias_settle_us

* Supply at the end of the ramp and at the release, and the largest current
* drawn from it during the ramp and the wait
meas tran vdda_end find v(vdda) at=$&t_end
meas tran vdda_set find v(vdda) at=$&t_set
meas tran i_ramp_min min i(vsup) from=0 to=$&t_set
let inrush_ma = -1000 * i_ramp_min
print inrush_ma

* ---------------------------------------------------------------------------
* Codes of the first six conversions, read at h8 of the next frame
* ---------------------------------------------------------------------------
let frame = 0
while frame <= 5
  let t_read = t_first + 700e-9 + 500e-9 * frame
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
  let frame = frame + 1
end
.endc
.end
