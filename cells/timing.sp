* ---------------------------------------------------------------------------
* timing.sp   ordered switch controls and comparator strobes
* ---------------------------------------------------------------------------
* Every delay is one core, timing_core: a node x is held at VDD while the
* input is low; when the input rises, a 1:1 mirror of vbn discharges x and a
* detector flips where x falls through about vbn. The ramp capacitance is
* NMOS gate capacitance, which moves about 1 % over the corners (the MIM
* capacitor moves +14 % and -13 %), so a delay goes as
*
*   T = C (VDD - vbn) / I,   I = (VREFH - vbn) / R   (the bias of resamp).
*
* At the ss corners I falls (R high, vbn high) while VDD - vbn falls too
* (VDD 1.71 V, vbn high); at ff_hot both rise. The two cancel to a few per
* cent at the four sign-off corners, which pair the process with its supply.
* Off those pairs T moves about 1 % per 10 mV of VDD. The decks of the run
* below, rerun with vdd changed, give a strobe delay of 11.58 to 12.07 ns at
* ss_cold and 1.89 V and of 7.76 to 8.08 ns at ff_hot and 1.71 V, outside
* 8 to 12 ns: this cell meets its rows only where process and supply pair.
*
* The detector is a current comparator: an NMOS of half the bias diode's W/L
* on x against a copy of the vbp load, switched on only while the input is
* high. The core draws current only while a delay runs; at rest both states
* are static.
*
* Figures of benches/timing.sp, run as signoff sim signoff/beazc.toml timing
* --corner tt,ss_cold,ss_hot,ff_hot on this circuit, in ns unless marked:
*
*                            tt     ss_cold  ss_hot  ff_hot
*   strobe delay min         9.45   9.86     9.57    9.22
*   strobe delay max         9.84   10.23    10.00   9.60
*   strobe width min         3.92   4.02     3.87    3.88
*   strobe end margin        5.44   4.05     5.17    6.01
*   capture margin           8.10   6.52     7.54    8.85
*   smallest ordering gap    1.45   1.37     1.46    1.48
*   non-overlap              0.50   0.75     0.65    0.42
*   supply current, uA       9.05   8.09     8.64    12.54
*
* Within a corner the strobe delay moves about 0.4 ns with what else starts
* at the same edge: each core that starts or resets kicks vbn and vbp by a
* few mV (18 to 24 mV and 21 to 30 mV peak to peak over the frame).

* ---------------------------------------------------------------------------
* Delay core: yb falls a delay after a rises; a falling resets it at once.
* ab is the complement of a, from the caller. cw and cl size the ramp
* capacitor.
* ---------------------------------------------------------------------------
.subckt timing_core VDD VSS vbn vbp a ab yb cw=1 cl=1
* precharge x to VDD within about 0.3 ns when a falls
xmr  x  a   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* ramp switch, minimum length; under 0.1 V drop at the ramp current
xms  x  a   m   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* ramp current: the size of the bias diode in resamp, so I is its current
xmm  m  vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
* ramp capacitor, NMOS gate in inversion over the ramp (x above 0.6 V)
xmc  VSS x  VSS VSS sky130_fd_pr__nfet_01v8 w={cw} l={cl} ad={0.29*cw} as={0.29*cw} pd={2*cw+0.58} ps={2*cw+0.58}
* detector: half the W/L of the bias diode, so at x = vbn it sinks about
* half the load and statically trips just above vbn; l = 1 keeps its gate-drain
* capacitance, which holds d down while x slews, a quarter of a w=1 l=2
xmd  d  x   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
* detector load: the size of the vbp diode, about 5 uA
xml  p  vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58
* load switch, minimum size: the load runs only while a is high
xme  d  ab  p   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xo   d  VSS VSS VDD VDD yb sky130_fd_sc_hd__inv_1
.ends timing_core

* Rising-edge delay: y rises a delay after a rises and falls at once
.subckt timing_rise VDD VSS vbn vbp a y cw=1 cl=1
xi   a  VSS VSS VDD VDD ab sky130_fd_sc_hd__inv_1
xc   VDD VSS vbn vbp a ab yb timing_core cw={cw} cl={cl}
xo   yb VSS VSS VDD VDD y  sky130_fd_sc_hd__inv_1
.ends timing_rise

* Falling-edge delay: y falls a delay after a falls and rises at once
.subckt timing_fall VDD VSS vbn vbp a y cw=1 cl=1
xi   a  VSS VSS VDD VDD ab sky130_fd_sc_hd__inv_1
xc   VDD VSS vbn vbp ab a y timing_core cw={cw} cl={cl}
.ends timing_fall

* Both-edge delay: y follows a a delay later both ways.
* y = rise(a) OR (NOT a AND NOT rise(NOT a)), as two NAND2. At a falling,
* NOT a rises one inverter before rise(a) resets, so y does not glitch.
.subckt timing_both VDD VSS vbn vbp a y cw=1 cl=1
xi   a  VSS VSS VDD VDD ab sky130_fd_sc_hd__inv_1
xr   VDD VSS vbn vbp a ab rb timing_core cw={cw} cl={cl}
xf   VDD VSS vbn vbp ab a fy timing_core cw={cw} cl={cl}
xn1  ab fy VSS VSS VDD VDD g sky130_fd_sc_hd__nand2_1
xn2  rb g  VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1
.ends timing_both

* ---------------------------------------------------------------------------
* Timing block
* ---------------------------------------------------------------------------
.subckt timing VDD VSS vbn vbp s1_top s1_track cmp1_en s2_top s2_track cmp2_en
+ amp_hold amp_preset amp_run s1_top_o az_o s1_trk_o s1_en_o stb1 s2_top_o
+ s2_trk_o s2_en_o stb2 amp_hold_o amp_pre_o amp_run_o

* ---------------------------------------------------------------------------
* Stage 2 sampling
* ---------------------------------------------------------------------------
xs2topb  s2_top   VSS VSS VDD VDD s2_top_o   sky130_fd_sc_hd__buf_2

* Tracking switches follow s2_track by Dn both ways. 0.75 x 0.75 keeps
* s2_trk_o 1.25 ns after s2_en_o falls at h8, which the enable's own
* three buffers shorten
xt2      VDD VSS vbn vbp s2_track t2d timing_both cw=0.75 cl=0.75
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
* Top plate closes Dr after s1_top rises and opens at once. Dr, 1.33 x 1.33,
* is Dn plus 1.25 ns with margin at every corner
xt1      VDD VSS vbn vbp s1_top t1d timing_rise cw=1.33 cl=1.33
xt1b     t1d      VSS VSS VDD VDD s1_top_o   sky130_fd_sc_hd__buf_2

* Auto-zero closes with the top plate and opens Dn after it. 0.42 x 0.42 is
* the smallest Dn that keeps the h4 gaps above 1.25 ns with margin, since
* the two Dn of h4 delay the first stage-1 strobe
xaz      VDD VSS vbn vbp t1d azd timing_fall cw=0.42 cl=0.42
xazb     azd      VSS VSS VDD VDD az_o       sky130_fd_sc_hd__buf_2

* Input gates close Dr after s1_track rises and open Dn after auto-zero
xk1      VDD VSS vbn vbp s1_track k1d timing_rise cw=1.33 cl=1.33
xk2      VDD VSS vbn vbp azd k2d timing_fall cw=0.42 cl=0.42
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
* other delay, not from its input, so their Dn is 0.75 x 0.75
xah      VDD VSS vbn vbp amp_hold ahd timing_rise cw=1.33 cl=1.33
xap      VDD VSS vbn vbp amp_preset apd timing_rise cw=0.75 cl=0.75
xar      VDD VSS vbn vbp amp_run ard timing_rise cw=0.75 cl=0.75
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

* Strobe delay, 2.3 x 2.3: about 9.2 to 10.2 ns from the request edge
xq1r     VDD VSS vbn vbp q1  q1n r1b timing_core cw=2.3 cl=2.3
xq1f     VDD VSS vbn vbp q1n q1  f1b timing_core cw=2.3 cl=2.3
xq1ri    r1b      VSS VSS VDD VDD r1       sky130_fd_sc_hd__inv_1
xq1fi    f1b      VSS VSS VDD VDD f1       sky130_fd_sc_hd__inv_1

* Strobe width, 1.38 x 1.38: 3.9 to 4.0 ns, at least 3 ns with margin and
* short enough that the first stage-1 strobe ends 3 ns before h5
xw1r     VDD VSS vbn vbp r1 r1b w1rb timing_core cw=1.38 cl=1.38
xw1f     VDD VSS vbn vbp f1 f1b w1fb timing_core cw=1.38 cl=1.38
xp1      r1 w1rb f1 w1fb VSS VSS VDD VDD stb1 sky130_fd_sc_hd__a22o_1

* ---------------------------------------------------------------------------
* Strobe 2, as strobe 1
* ---------------------------------------------------------------------------
xq2and   cmp2_en s2_en_o VSS VSS VDD VDD q2 sky130_fd_sc_hd__and2_1
xq2inv   q2       VSS VSS VDD VDD q2n      sky130_fd_sc_hd__inv_1
xq2r     VDD VSS vbn vbp q2  q2n r2b timing_core cw=2.3 cl=2.3
xq2f     VDD VSS vbn vbp q2n q2  f2b timing_core cw=2.3 cl=2.3
xq2ri    r2b      VSS VSS VDD VDD r2       sky130_fd_sc_hd__inv_1
xq2fi    f2b      VSS VSS VDD VDD f2       sky130_fd_sc_hd__inv_1
xw2r     VDD VSS vbn vbp r2 r2b w2rb timing_core cw=1.38 cl=1.38
xw2f     VDD VSS vbn vbp f2 f2b w2fb timing_core cw=1.38 cl=1.38
xp2      r2 w2rb f2 w2fb VSS VSS VDD VDD stb2 sky130_fd_sc_hd__a22o_1

* Estimated wiring
cws2en   s2_en_o  VSS 10f
cws1en   s1_en_o  VSS 10f
cwstb1   stb1     VSS 10f
cwstb2   stb2     VSS 10f
.ends timing
