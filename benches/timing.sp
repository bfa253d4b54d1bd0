control timing over one frame
* ---------------------------------------------------------------------------
* timing.sp   strobe delays, ordering gaps and capture margin
* ---------------------------------------------------------------------------
* Clock edge k at 20 + 25k ns. Logic outputs ramp from 1 to 2 ns after it.
* The bias lines come from resamp, as in the core: the delays follow its
* current over the corners, which an ideal 5 uA stand-in would hide.

vdd vdd 0 {vdd}

* Logic stand-ins on their own supply
vlogic vlg 0 {vdd}

* Bias lines from resamp itself, on its own supply with the comparator, so
* that i(vdd) is the timing cell's alone. VREFH comes behind 50 ohm as at
* the pin; the ramp source idles into its dump diode.
vaux   vax 0 {vdd}
vrefh  vrefh_src 0 {vrefh}
rrefh  vrefh_src vrefh 50
vrfl   vrfl 0 {vrefl}
xres   vax 0 vrefh vout_r vrfl vrfl 0 0 0 0 vbn vbp resamp
rvout  vout_r vrfl 1k

* ---------------------------------------------------------------------------
* Logic outputs through kit buffers
* ---------------------------------------------------------------------------
vs1_top      s1_top_d 0 pwl(0n 0 21n 0 22n {vdd} 121n {vdd} 122n 0 521n 0 522n {vdd})
rs1_top      s1_top_d s1_top_r 50
xs1_topb      s1_top_r 0 0 vlg vlg s1_top sky130_fd_sc_hd__buf_2
vs1_track    s1_track_d 0 pwl(0n 0 21n 0 22n {vdd} 121n {vdd} 122n 0 521n 0 522n {vdd})
rs1_track    s1_track_d s1_track_r 50
xs1_trackb    s1_track_r 0 0 vlg vlg s1_track sky130_fd_sc_hd__buf_2
vcmp1_en     cmp1_en_d 0 pwl(0n 0 121n 0 122n {vdd} 146n {vdd} 147n 0 171n 0 172n {vdd} 196n {vdd} 197n 0)
rcmp1_en     cmp1_en_d cmp1_en_r 50
xcmp1_enb     cmp1_en_r 0 0 vlg vlg cmp1_en sky130_fd_sc_hd__buf_2
vs2_top      s2_top_d 0 pwl(0n {vdd} 21n {vdd} 22n 0 196n 0 197n {vdd} 521n {vdd} 522n 0)
rs2_top      s2_top_d s2_top_r 50
xs2_topb      s2_top_r 0 0 vlg vlg s2_top sky130_fd_sc_hd__buf_2
vs2_track    s2_track_d 0 pwl(0n {vdd} 21n {vdd} 22n 0 221n 0 222n {vdd} 521n {vdd} 522n 0)
rs2_track    s2_track_d s2_track_r 50
xs2_trackb    s2_track_r 0 0 vlg vlg s2_track sky130_fd_sc_hd__buf_2
vcmp2_en     cmp2_en_d 0 pwl(0n 0 21n 0 22n {vdd} 46n {vdd} 47n 0 71n 0 72n {vdd} 96n {vdd} 97n 0 121n 0 122n {vdd} 146n {vdd} 147n 0 171n 0 172n {vdd} 221n {vdd} 222n 0 521n 0 522n {vdd})
rcmp2_en     cmp2_en_d cmp2_en_r 50
xcmp2_enb     cmp2_en_r 0 0 vlg vlg cmp2_en sky130_fd_sc_hd__buf_2
vamp_hold    amp_hold_d 0 pwl(0n 0 21n 0 22n {vdd} 221n {vdd} 222n 0 521n 0 522n {vdd})
ramp_hold    amp_hold_d amp_hold_r 50
xamp_holdb    amp_hold_r 0 0 vlg vlg amp_hold sky130_fd_sc_hd__buf_2
vamp_preset  amp_preset_d 0 pwl(0n 0 221n 0 222n {vdd} 246n {vdd} 247n 0)
ramp_preset  amp_preset_d amp_preset_r 50
xamp_presetb  amp_preset_r 0 0 vlg vlg amp_preset sky130_fd_sc_hd__buf_2
vamp_run     amp_run_d 0 pwl(0n {vdd} 21n {vdd} 22n 0 246n 0 247n {vdd} 521n {vdd} 522n 0)
ramp_run     amp_run_d amp_run_r 50
xamp_runb     amp_run_r 0 0 vlg vlg amp_run sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test and switch loads
* ---------------------------------------------------------------------------
xdut vdd 0 vbn vbp s1_top s1_track cmp1_en s2_top s2_track cmp2_en
+ amp_hold amp_preset amp_run s1_top_o az_o s1_trk_o s1_en_o stb1 s2_top_o
+ s2_trk_o s2_en_o stb2 amp_hold_o amp_pre_o amp_run_o timing

* Estimated gate loads of the switch blocks
cls1top  s1_top_o   0 30f
claz     az_o       0 5f
cls1trk  s1_trk_o   0 50f
cls1en   s1_en_o    0 50f
cls2top  s2_top_o   0 20f
cls2trk  s2_trk_o   0 50f
cls2en   s2_en_o    0 50f
clhold   amp_hold_o 0 20f
clpre    amp_pre_o  0 20f
clrun    amp_run_o  0 20f
clstb2   stb2       0 10f

* Stage-1 comparator with 1 mV of alternating sign, decisions 1 0 1 0
vcp    cps 0 pwl(0 0.501 146n 0.501 147n 0.499 171n 0.499 172n 0.501 196n 0.501 197n 0.499)
rcp    cps cp 1k
ccp    cp  0 1p
vcn    cns 0 0.5
rcn    cns cn 1k
ccn    cn  0 1p
xcmp   vax 0 vbp cp cn stb1 out comparator
clout  out 0 5f
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

* ---------------------------------------------------------------------------
* Time step
* ---------------------------------------------------------------------------
* A plain 0.5 ns step moves the strobe delays by 0.3 ns, so sines on 1 pF
* bench capacitors hold the step near 20 ps in the edges windows (ordering
* edges, bias kicks), 10 ps on the peaks of the bias kicks, 40 ps in the
* strobes windows (requests, strobe edges, decisions) and 0.4 ns while the
* delays run. A sine and a cosine on an offset keep the truncation check from
* rejecting steps. The periods are odd so that no grid samples a sine once a
* period, and stay bracketed because a B source pastes a brace expression in
* as text. dts scales every forced step. signoff's --at cannot change it,
* because the last .param of a name wins, so the halved run uses a copy of
* this deck with .param dts = 0.5 just before the control section.
.param dts = 1
.csparam dts = {dts}
vedges   edges    0 pwl(0 0
+                 21.2n 0 21.3n 1 26.3n 1 26.4n 0
+                 121.4n 0 121.5n 1 127.7n 1 127.8n 0
+                 146.4n 0 146.5n 1 147.5n 1 147.6n 0
+                 171.4n 0 171.5n 1 172.5n 1 172.6n 0
+                 221.3n 0 221.4n 1 224.6n 1 224.7n 0
+                 246.4n 0 246.5n 1 249.5n 1 249.6n 0)
vstrobes strobes  0 pwl(0 0
+                 33.1n 0 33.2n 1 35.5n 1 35.6n 0
+                 37.1n 0 37.2n 1 39.7n 1 39.8n 0
+                 46.2n 0 46.3n 1 47.5n 1 47.6n 0
+                 55.7n 0 55.8n 1 57.4n 1 57.5n 0
+                 59.7n 0 59.8n 1 61.5n 1 61.6n 0
+                 71.2n 0 71.3n 1 72.5n 1 72.6n 0
+                 80.5n 0 80.6n 1 82.1n 1 82.2n 0
+                 84.5n 0 84.6n 1 86.2n 1 86.3n 0
+                 96.2n 0 96.3n 1 97.5n 1 97.6n 0
+                 105.6n 0 105.7n 1 107.3n 1 107.4n 0
+                 109.6n 0 109.7n 1 111.5n 1 111.6n 0
+                 130.3n 0 130.4n 1 131.8n 1 131.9n 0
+                 134.2n 0 134.3n 1 141.2n 1 141.3n 0
+                 155.5n 0 155.6n 1 158.9n 1 159n 0
+                 159.4n 0 159.5n 1 161.3n 1 161.4n 0
+                 180.4n 0 180.5n 1 183.5n 1 183.6n 0
+                 184.3n 0 184.4n 1 186n 1 186.1n 0
+                 196.2n 0 196.3n 1 197.5n 1 197.6n 0
+                 205.7n 0 205.8n 1 209.2n 1 209.3n 0
+                 209.8n 0 209.9n 1 211.6n 1 211.7n 0
+                 230.6n 0 230.7n 1 232.2n 1 232.3n 0
+                 234.6n 0 234.7n 1 236.4n 1 236.5n 0)
vpeaks   peaks    0 pwl(0 0
+                 21.8n 0 21.9n 1 22.4n 1 22.5n 0
+                 24.3n 0 24.4n 1 25.3n 1 25.4n 0
+                 146.6n 0 146.7n 1 147.2n 1 147.3n 0
+                 171.5n 0 171.6n 1 172n 1 172.1n 0)
vdelays  delays   0 pwl(0 0 19n 0 19.1n 1 252n 1 252.1n 0)
bsin     sine     0 v = v(edges) * (3 + sin(6.2832 * time / ({0.1033n*dts})))
+                   + v(strobes) * (3 + sin(6.2832 * time / ({0.2137n*dts})))
+                   + v(peaks) * (3 + sin(6.2832 * time / ({0.0517n*dts})))
csin     sine     0 1p
bcos     cosine   0 v = v(edges) * (3 + cos(6.2832 * time / ({0.1033n*dts})))
+                   + v(strobes) * (3 + cos(6.2832 * time / ({0.2137n*dts})))
+                   + v(peaks) * (3 + cos(6.2832 * time / ({0.0517n*dts})))
ccos     cosine   0 1p
bslow    slow     0 v = v(delays) * sin(6.2832 * time / ({3.017n*dts}))
cslow    slow     0 1p

.control
set num_threads=1
save v(s1_top_o) v(az_o) v(s1_trk_o) v(s1_en_o) v(stb1) v(s2_top_o) v(s2_trk_o)
+ v(s2_en_o) v(stb2) v(amp_hold_o) v(amp_pre_o) v(amp_run_o) v(cmp1_en) v(cmp2_en) v(out) v(vdd) i(vdd)
+ v(vbn) v(vbp)
let tmax = 2n*dts
tran 0.1n 520n 0 $&tmax
let half = 0.5*v(vdd)[0]

* ---------------------------------------------------------------------------
* Ordering at h0, h4, h8 and h9
* ---------------------------------------------------------------------------
meas tran s2top0 when v(s2_top_o)=$&half fall=1
meas tran s2trk0 when v(s2_trk_o)=$&half fall=1
meas tran s2en0  when v(s2_en_o)=$&half rise=1
meas tran s1top0 when v(s1_top_o)=$&half rise=1
meas tran az0    when v(az_o)=$&half rise=1
meas tran s1trk0 when v(s1_trk_o)=$&half rise=1
meas tran hold0  when v(amp_hold_o)=$&half rise=1
meas tran s1top4 when v(s1_top_o)=$&half fall=1
meas tran az4    when v(az_o)=$&half fall=1
meas tran s1trk4 when v(s1_trk_o)=$&half fall=1
meas tran s1en4  when v(s1_en_o)=$&half rise=1
meas tran hold8  when v(amp_hold_o)=$&half fall=1
meas tran pre8   when v(amp_pre_o)=$&half rise=1
meas tran s2en8  when v(s2_en_o)=$&half fall=1
meas tran s2trk8 when v(s2_trk_o)=$&half rise=1
meas tran pre9   when v(amp_pre_o)=$&half fall=1
meas tran run9   when v(amp_run_o)=$&half rise=1

let gaps = vector(11)
let gaps[0] = s2trk0 - s2top0
let gaps[1] = s1top0 - s2trk0
let gaps[2] = az0 - s2trk0
let gaps[3] = s1trk0 - s2trk0
let gaps[4] = hold0 - s2trk0
let gaps[5] = az4 - s1top4
let gaps[6] = s1trk4 - az4
let gaps[7] = s1en4 - az4
let gaps[8] = pre8 - hold8
let gaps[9] = s2trk8 - s2en8
let gaps[10] = run9 - pre9
let order_gap_min_ns = 1e9*minimum(gaps)
print order_gap_min_ns
let overlaps = vector(3)
let overlaps[0] = s2en0 - s2trk0
let overlaps[1] = s1en4 - s1trk4
let overlaps[2] = s2trk8 - s2en8
let nonoverlap_min_ns = 1e9*minimum(overlaps)
print nonoverlap_min_ns

* ---------------------------------------------------------------------------
* Strobes against the edges that start them
* ---------------------------------------------------------------------------
meas tran c1r1 when v(cmp1_en)=$&half rise=1
meas tran c1f1 when v(cmp1_en)=$&half fall=1
meas tran c1r2 when v(cmp1_en)=$&half rise=2
meas tran c1f2 when v(cmp1_en)=$&half fall=2
meas tran c2f1 when v(cmp2_en)=$&half fall=1
meas tran c2r2 when v(cmp2_en)=$&half rise=2
meas tran c2f2 when v(cmp2_en)=$&half fall=2
meas tran c2r3 when v(cmp2_en)=$&half rise=3
meas tran c2f3 when v(cmp2_en)=$&half fall=3
meas tran c2r4 when v(cmp2_en)=$&half rise=4
meas tran c2f4 when v(cmp2_en)=$&half fall=4
meas tran a1r1 when v(stb1)=$&half rise=1
meas tran a1f1 when v(stb1)=$&half fall=1
meas tran a1r2 when v(stb1)=$&half rise=2
meas tran a1f2 when v(stb1)=$&half fall=2
meas tran a1r3 when v(stb1)=$&half rise=3
meas tran a1f3 when v(stb1)=$&half fall=3
meas tran a1r4 when v(stb1)=$&half rise=4
meas tran a1f4 when v(stb1)=$&half fall=4
meas tran a2r1 when v(stb2)=$&half rise=1
meas tran a2f1 when v(stb2)=$&half fall=1
meas tran a2r2 when v(stb2)=$&half rise=2
meas tran a2f2 when v(stb2)=$&half fall=2
meas tran a2r3 when v(stb2)=$&half rise=3
meas tran a2f3 when v(stb2)=$&half fall=3
meas tran a2r4 when v(stb2)=$&half rise=4
meas tran a2f4 when v(stb2)=$&half fall=4
meas tran a2r5 when v(stb2)=$&half rise=5
meas tran a2f5 when v(stb2)=$&half fall=5
meas tran a2r6 when v(stb2)=$&half rise=6
meas tran a2f6 when v(stb2)=$&half fall=6
meas tran a2r7 when v(stb2)=$&half rise=7
meas tran a2f7 when v(stb2)=$&half fall=7
meas tran a2r8 when v(stb2)=$&half rise=8
meas tran a2f8 when v(stb2)=$&half fall=8

let starts = vector(12)
let rises = vector(12)
let falls = vector(12)
let nexts = vector(12)
let starts[0] = s1en4
let starts[1] = c1f1
let starts[2] = c1r2
let starts[3] = c1f2
let starts[4] = s2en0
let starts[5] = c2f1
let starts[6] = c2r2
let starts[7] = c2f2
let starts[8] = c2r3
let starts[9] = c2f3
let starts[10] = c2r4
let starts[11] = c2f4
let rises[0] = a1r1
let rises[1] = a1r2
let rises[2] = a1r3
let rises[3] = a1r4
let rises[4] = a2r1
let rises[5] = a2r2
let rises[6] = a2r3
let rises[7] = a2r4
let rises[8] = a2r5
let rises[9] = a2r6
let rises[10] = a2r7
let rises[11] = a2r8
let falls[0] = a1f1
let falls[1] = a1f2
let falls[2] = a1f3
let falls[3] = a1f4
let falls[4] = a2f1
let falls[5] = a2f2
let falls[6] = a2f3
let falls[7] = a2f4
let falls[8] = a2f5
let falls[9] = a2f6
let falls[10] = a2f7
let falls[11] = a2f8
* next clock edges: h5..h8 for stage 1, h1..h6 and h9 for stage 2
let nexts[0] = 145e-9
let nexts[1] = 170e-9
let nexts[2] = 195e-9
let nexts[3] = 220e-9
let nexts[4] = 45e-9
let nexts[5] = 70e-9
let nexts[6] = 95e-9
let nexts[7] = 120e-9
let nexts[8] = 145e-9
let nexts[9] = 170e-9
let nexts[10] = 195e-9
let nexts[11] = 245e-9

let delays = rises - starts
let widths = falls - rises
let ends = nexts - falls
let strobe_delay_min_ns = 1e9*minimum(delays)
let strobe_delay_max_ns = 1e9*maximum(delays)
let strobe_width_min_ns = 1e9*minimum(widths)
let strobe_end_margin_min_ns = 1e9*minimum(ends)
print strobe_delay_min_ns strobe_delay_max_ns strobe_width_min_ns strobe_end_margin_min_ns

* ---------------------------------------------------------------------------
* Stage-1 decisions against the next clock edge
* ---------------------------------------------------------------------------
meas tran o1 when v(out)=$&half rise=1
meas tran o2 when v(out)=$&half fall=1
meas tran o3 when v(out)=$&half rise=2
meas tran o4 when v(out)=$&half fall=2
let valid = vector(4)
let valid[0] = 145e-9 - o1
let valid[1] = 170e-9 - o2
let valid[2] = 195e-9 - o3
let valid[3] = 220e-9 - o4
let capture_margin_ns = 1e9*minimum(valid)
print capture_margin_ns

meas tran itiming avg i(vdd) from=20n to=520n
let timing_ua = -1e6*itiming
print timing_ua

* Disturbance of the shared bias lines by the delay cores
meas tran vbn_hi max v(vbn) from=20n to=520n
meas tran vbn_lo min v(vbn) from=20n to=520n
meas tran vbp_hi max v(vbp) from=20n to=520n
meas tran vbp_lo min v(vbp) from=20n to=520n
let vbn_swing_mv = 1e3*(vbn_hi - vbn_lo)
let vbp_swing_mv = 1e3*(vbp_hi - vbp_lo)
print vbn_swing_mv vbp_swing_mv
.endc
.end
