* ---------------------------------------------------------------------------
* timing.sp   ordered switch controls and comparator strobes
* ---------------------------------------------------------------------------
* Every delay is one core, timing_core. A node x is held at VREFH while the
* input is low; when the input rises, a 1:1 mirror of vbn discharges it and
* a comparator flips where x falls through VCM. The ramp capacitance is NMOS
* gate capacitance, which moves about 1 % over the corners between 1.3 and
* 0.5 V, so a delay goes as
*
*   T = C (VREFH - VCM) / I,   I = (VREFH - vbn) / R   (the bias of resamp),
*
* plus the comparator's own 0.8 to 1.2 ns. Both levels are references, so T
* does not follow VDD. What is left is the spread of I: R moves 12.5 % each
* way with the resistor corner and 8 % over temperature, partly offset by
* vbn. A trip near vbn, as a current comparator gives, would make T = R C
* and leave the resistor uncompensated (1.5 to 1 over the corners).
*
* The comparator is an lvt PMOS pair on x and VCM. The VCM side is mirrored
* onto d against half the tail current, so d rises where the pair balances.
* Once d rises it cuts the tail, so a core draws current only from its start
* to its trip. The precharge charge is drawn from VREFH.
*
* Figures of benches/timing.sp, in ns unless marked, from the schematic:
*
*   signoff sim signoff/beazc.toml timing --corner tt,ss_cold,ss_hot,ff_hot
*   signoff sim runs/crossings.toml timing --corner ss_cold_hv,ff_hot_lv,
*     ss_cold_rclow,ff_hot_rchigh --samples 0
*
*                          tt     ss_cold ss_hot ff_hot ss_cold ff_hot ss_cold ff_hot
*                                                       _hv     _lv    _rclow  _rchigh
*   strobe delay min       9.73   11.16   11.05  8.61   11.04   8.58   8.88    10.69
*   strobe delay max       9.90   11.40   11.24  8.76   11.23   8.73   9.10    10.86
*   strobe width min       3.59   4.10    4.08   3.22   4.11    3.14   3.27    3.98
*   strobe end margin      6.31   3.27    3.66   8.34   3.88    8.32   7.10    4.92
*   capture margin         8.50   5.62    6.12   10.40  6.34    10.27  8.98    7.59
*   smallest ordering gap  1.30   1.47    1.49   1.16   1.48    1.15   1.21    1.34
*   non-overlap            0.50   0.74    0.65   0.42   0.58    0.47   0.65    0.44
*   VDD current, uA        7.59   6.76    7.43   10.45  7.45    8.75   7.09    9.81
*   VREFH current, uA      2.06   1.97    2.11   2.15   1.98    2.15   1.97    2.15
*
* Halving every forced step (a copy of the bench with dts = 0.5 before its
* control section) moves these figures by at most 4 ps at tt and 8 ps at
* ss_cold, both at 1.89 V.
*
* Within a corner the strobe delay moves by 0.1 to 0.3 ns with what else
* starts at the same edge. The kicks of the cores on the bias lines are
* 4 to 5 mV on vbn and 9 to 13 mV on vbp peak to peak over the frame, with
* the decoupling below.

* ---------------------------------------------------------------------------
* Delay core: yb falls a delay after a rises; a falling resets it at once.
* ab is the complement of a, from the caller. cw and cl size the ramp
* capacitor.
* ---------------------------------------------------------------------------
.subckt timing_core VDD VSS vbn vbp vrefh vcm a ab yb cw=1 cl=1

* Ramp
* precharge from VREFH, settled well within the 25 ns reset
xmr  x  a   vrefh VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* ramp switch, minimum length
xms  x  a   m   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* ramp current: the size of the bias diode in resamp, so I is its current
xmm  m  vbn VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58
* ramp capacitor, NMOS gate in inversion from 1.3 V down to 0.5 V
xmc  VSS x  VSS VSS sky130_fd_pr__nfet_01v8     w={cw} l={cl} ad={0.29*cw} as={0.29*cw} pd={2*cw+0.58} ps={2*cw+0.58}

* Comparator against VCM
* tail: the size of the vbp diode, about 5 uA
xmt  s  vbp VDD VDD sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58 ps=8.58
* tail switch, minimum size
xme  u  ab  s   VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* cuts the tail once d rises, which latches d and leaves no static current
xmg  t  d   u   VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* lvt pair: the tail stays below VDD with the inputs at 0.5 V at ss -40 C
xpa  VSS x  t   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpb  n  vcm t   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
* small mirror, to keep the capacitance of n and d low
xna  n  n   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb  d  n   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output load, half the tail, so d rises where the pair balances
xml  p  vbp VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58
* Weak load switch. A minimum-length switch dumps the charge of p into d
* before the mirror conducts and makes yb glitch at the start.
xmf  d  ab  p   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds d low while a is low
xmk  d  ab  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo   d  VSS VSS VDD VDD yb sky130_fd_sc_hd__inv_1
.ends timing_core

* Rising-edge delay: y rises a delay after a rises and falls at once
.subckt timing_rise VDD VSS vbn vbp vrefh vcm a y cw=1 cl=1
xi   a  VSS VSS VDD VDD ab sky130_fd_sc_hd__inv_1
xc   VDD VSS vbn vbp vrefh vcm a ab yb timing_core cw={cw} cl={cl}
xo   yb VSS VSS VDD VDD y  sky130_fd_sc_hd__inv_1
.ends timing_rise

* Falling-edge delay: y falls a delay after a falls and rises at once
.subckt timing_fall VDD VSS vbn vbp vrefh vcm a y cw=1 cl=1
xi   a  VSS VSS VDD VDD ab sky130_fd_sc_hd__inv_1
xc   VDD VSS vbn vbp vrefh vcm ab a y timing_core cw={cw} cl={cl}
.ends timing_fall

* Both-edge delay: y follows a a delay later both ways.
* y = rise(a) OR (NOT a AND NOT rise(NOT a)), as two NAND2. At a falling,
* NOT a rises one inverter before rise(a) resets, so y does not glitch.
.subckt timing_both VDD VSS vbn vbp vrefh vcm a y cw=1 cl=1
xi   a  VSS VSS VDD VDD ab sky130_fd_sc_hd__inv_1
xr   VDD VSS vbn vbp vrefh vcm a ab rb timing_core cw={cw} cl={cl}
xf   VDD VSS vbn vbp vrefh vcm ab a fy timing_core cw={cw} cl={cl}
xn1  ab fy VSS VSS VDD VDD g sky130_fd_sc_hd__nand2_1
xn2  rb g  VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1
.ends timing_both

* ---------------------------------------------------------------------------
* Timing block
* ---------------------------------------------------------------------------
.subckt timing VDD VSS vbn vbp vrefh vcm s1_top s1_track cmp1_en s2_top s2_track cmp2_en
+ amp_hold amp_preset amp_run s1_top_o az_o s1_trk_o s1_en_o stb1 s2_top_o
+ s2_trk_o s2_en_o stb2 amp_hold_o amp_pre_o amp_run_o

* ---------------------------------------------------------------------------
* Bias decoupling
* ---------------------------------------------------------------------------
* About 2 pF on each bias line. Each core that starts or stops kicks vbn and
* vbp through the gate charge of its mirrors; the capacitors cut the kick
* seen by the delays running at that time. vbp is decoupled to VDD so that
* it still follows a supply step.
xdn1     VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn2     VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp1     VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp2     VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Stage 2 sampling
* ---------------------------------------------------------------------------
xs2topb  s2_top   VSS VSS VDD VDD s2_top_o   sky130_fd_sc_hd__buf_2

* Tracking switches follow s2_track by Dn both ways. 1.02 x 1.02 keeps
* s2_trk_o 2.1 ns after s2_en_o falls at h8, which the enable's own
* three buffers shorten
xt2      VDD VSS vbn vbp vrefh vcm s2_track t2d timing_both cw=1.02 cl=1.02
xt2b     t2d      VSS VSS VDD VDD s2_trk_o   sky130_fd_sc_hd__buf_2

* DAC enable only while s2_track and s2_trk_o are both low. The NOR reads
* the buffered switch signal; the two buf_1 add about 0.1 ns at ff_hot so
* that the enable stays 0.375 ns clear of the tracking switches
xs2enn   s2_track s2_trk_o VSS VSS VDD VDD s2enb sky130_fd_sc_hd__nor2_1
xs2end1  s2enb    VSS VSS VDD VDD s2enc      sky130_fd_sc_hd__buf_1
xs2end2  s2enc    VSS VSS VDD VDD s2end      sky130_fd_sc_hd__buf_1
xs2enb   s2end    VSS VSS VDD VDD s2_en_o    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Stage 1 sampling and auto-zero
* ---------------------------------------------------------------------------
* Top plate closes Dr after s1_top rises and opens at once. Dr, 1.68 x 1.68,
* keeps the h0 gaps after the tracking switches above 1.35 ns
xt1      VDD VSS vbn vbp vrefh vcm s1_top t1d timing_rise cw=1.68 cl=1.68
xt1b     t1d      VSS VSS VDD VDD s1_top_o   sky130_fd_sc_hd__buf_2

* Auto-zero closes with the top plate and opens Dn after it. The two Dn of
* h4 delay the first stage-1 strobe, whose end margin at ss_cold is the
* tightest figure, so their ramp capacitor is the smallest gate. The h4
* gaps stay above 1.15 ns.
xaz      VDD VSS vbn vbp vrefh vcm t1d azd timing_fall cw=0.42 cl=0.15
xazb     azd      VSS VSS VDD VDD az_o       sky130_fd_sc_hd__buf_2

* Input gates close Dr after s1_track rises and open Dn after auto-zero
xk1      VDD VSS vbn vbp vrefh vcm s1_track k1d timing_rise cw=1.68 cl=1.68
xk2      VDD VSS vbn vbp vrefh vcm azd k2d timing_fall cw=0.42 cl=0.15
xk1or    k1d k2d  VSS VSS VDD VDD k1any      sky130_fd_sc_hd__or2_1
xk1b     k1any    VSS VSS VDD VDD s1_trk_o   sky130_fd_sc_hd__buf_2

* DAC enable as for stage 2
xs1enn   s1_track s1_trk_o VSS VSS VDD VDD s1enb sky130_fd_sc_hd__nor2_1
xs1end1  s1enb    VSS VSS VDD VDD s1enc      sky130_fd_sc_hd__buf_1
xs1end2  s1enc    VSS VSS VDD VDD s1end      sky130_fd_sc_hd__buf_1
xs1enb   s1end    VSS VSS VDD VDD s1_en_o    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Residue amplifier
* ---------------------------------------------------------------------------
* Hold closes Dr after amp_hold rises. Preset and run close Dn after the
* line that opens before them; these gaps start from the reset of the
* other delay, not from its input, so their Dn is 1.02 x 1.02
xah      VDD VSS vbn vbp vrefh vcm amp_hold ahd timing_rise cw=1.68 cl=1.68
xap      VDD VSS vbn vbp vrefh vcm amp_preset apd timing_rise cw=1.02 cl=1.02
xar      VDD VSS vbn vbp vrefh vcm amp_run ard timing_rise cw=1.02 cl=1.02
xahb     ahd      VSS VSS VDD VDD amp_hold_o sky130_fd_sc_hd__buf_2
xapb     apd      VSS VSS VDD VDD amp_pre_o  sky130_fd_sc_hd__buf_2
xarb     ard      VSS VSS VDD VDD amp_run_o  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Strobe 1
* ---------------------------------------------------------------------------
* One pulse after each edge of the request. Rising and falling edges have
* their own delay core, each reset at once by the opposite level, so no
* delay starts from a partly discharged node. The pulse is
* stb = (r AND NOT w_r) OR (f AND NOT w_f) in one a22o.
xq1and   cmp1_en s1_en_o VSS VSS VDD VDD q1 sky130_fd_sc_hd__and2_1
xq1inv   q1       VSS VSS VDD VDD q1n      sky130_fd_sc_hd__inv_1

* Strobe delay, 2.65 x 2.65: 8.6 to 11.4 ns from the request edge
xq1r     VDD VSS vbn vbp vrefh vcm q1  q1n r1b timing_core cw=2.65 cl=2.65
xq1f     VDD VSS vbn vbp vrefh vcm q1n q1  f1b timing_core cw=2.65 cl=2.65
xq1ri    r1b      VSS VSS VDD VDD r1       sky130_fd_sc_hd__inv_1
xq1fi    f1b      VSS VSS VDD VDD f1       sky130_fd_sc_hd__inv_1

* Strobe width, 1.41 x 1.41: 3.1 to 4.1 ns, at least 3 ns at ff_hot_lv and
* short enough that the first stage-1 strobe ends 3 ns before h5 at ss_cold
xw1r     VDD VSS vbn vbp vrefh vcm r1 r1b w1rb timing_core cw=1.41 cl=1.41
xw1f     VDD VSS vbn vbp vrefh vcm f1 f1b w1fb timing_core cw=1.41 cl=1.41
xp1      r1 w1rb f1 w1fb VSS VSS VDD VDD stb1 sky130_fd_sc_hd__a22o_1

* ---------------------------------------------------------------------------
* Strobe 2, as strobe 1
* ---------------------------------------------------------------------------
xq2and   cmp2_en s2_en_o VSS VSS VDD VDD q2 sky130_fd_sc_hd__and2_1
xq2inv   q2       VSS VSS VDD VDD q2n      sky130_fd_sc_hd__inv_1
xq2r     VDD VSS vbn vbp vrefh vcm q2  q2n r2b timing_core cw=2.65 cl=2.65
xq2f     VDD VSS vbn vbp vrefh vcm q2n q2  f2b timing_core cw=2.65 cl=2.65
xq2ri    r2b      VSS VSS VDD VDD r2       sky130_fd_sc_hd__inv_1
xq2fi    f2b      VSS VSS VDD VDD f2       sky130_fd_sc_hd__inv_1
xw2r     VDD VSS vbn vbp vrefh vcm r2 r2b w2rb timing_core cw=1.41 cl=1.41
xw2f     VDD VSS vbn vbp vrefh vcm f2 f2b w2fb timing_core cw=1.41 cl=1.41
xp2      r2 w2rb f2 w2fb VSS VSS VDD VDD stb2 sky130_fd_sc_hd__a22o_1

* Estimated wiring
cws2en   s2_en_o  VSS 10f
cws1en   s1_en_o  VSS 10f
cwstb1   stb1     VSS 10f
cwstb2   stb2     VSS 10f
.ends timing
