* ---------------------------------------------------------------------------
* timing.sp   ordered switch controls and comparator strobes
* ---------------------------------------------------------------------------
* Written by scripts/timing/mk_timing.sh; edit that script, not this file.
* Every delay discharges (or charges) a MIM capacitor with a 5 uA mirror of
* the bias (w=2 l=2 NMOS, w=4 l=2 PMOS) and ends where a kit inverter
* crosses, so it scales as C VDD / 2I. The switch devices are minimum size
* to keep their charge sharing with the capacitor small, and the opposite
* level resets the node through a minimum device within 0.2 ns.
* Output-to-output delays with an ideal 5 uA bias, in ns:
*
*                       tt     ss_cold  ss_hot  ff_hot
*   Dn, s2_trk_o        1.54   2.15     1.85    1.25
*   Dn, az_o            1.88   2.64     2.26    1.53
*   Dn, amp_pre_o       1.90   2.67     2.10    1.58
*   Dr, s1_top_o        3.89   5.40     4.36    3.20
*   strobe delay min    9.89   13.18    10.88   8.19
*   strobe delay max    10.64  14.08    11.82   8.99
*
* The spread is 1.7 to 1 from ff_hot to ss_cold, mostly the MIM corners
* (+16 % and -15 % on these sizes) and the temperature of the kit gates.
* A bias that falls at ss (res_high_po high) widens it further.

.subckt timing VDD VSS vbn vbp s1_top s1_track cmp1_en s2_top s2_track cmp2_en
+ amp_hold amp_preset amp_run s1_top_o az_o s1_trk_o s1_en_o stb1 s2_top_o
+ s2_trk_o s2_en_o stb2 amp_hold_o amp_pre_o amp_run_o

* ---------------------------------------------------------------------------
* Stage 2 sampling
* ---------------------------------------------------------------------------
xs2topb  s2_top   VSS VSS VDD VDD s2_top_o   sky130_fd_sc_hd__buf_2

* Tracking switches follow s2_track by Dn both ways
xt2ps     t2p      vbp      VDD      VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2pw     t2x      s2_track t2p      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2nw     t2x      s2_track t2n      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2ns     t2n      vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2c      t2x      VSS      sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xt2i      t2x      VSS VSS VDD VDD t2d        sky130_fd_sc_hd__inv_1
xt2b     t2d      VSS VSS VDD VDD s2_trk_o   sky130_fd_sc_hd__buf_2

* DAC enable only while s2_track and s2_trk_o are both low. The NOR reads
* the buffered switch signal, so its own delay is the non-overlap.
xs2enn   s2_track s2_trk_o VSS VSS VDD VDD s2enb sky130_fd_sc_hd__nor2_1
xs2enb   s2enb    VSS VSS VDD VDD s2_en_o    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Stage 1 sampling and auto-zero
* ---------------------------------------------------------------------------
* Top plate closes Dr after s1_top rises and opens at once
xt1r      t1x      s1_top   VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1s      t1x      s1_top   t1m      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1m      t1m      vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1c      t1x      VSS      sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xt1i      t1x      VSS VSS VDD VDD t1d        sky130_fd_sc_hd__inv_1
xt1b     t1d      VSS VSS VDD VDD s1_top_o   sky130_fd_sc_hd__buf_2

* Auto-zero closes with the top plate and opens Dn after it
xazr      azx      t1d      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazs      azx      t1d      azm      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazm      azm      vbp      VDD      VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xazc      azx      VSS      sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
xazi      azx      VSS VSS VDD VDD azd        sky130_fd_sc_hd__inv_1
xazb     azd      VSS VSS VDD VDD az_o       sky130_fd_sc_hd__buf_2

* Input gates close Dr after s1_track rises and open Dn after auto-zero
xk1r      k1x      s1_track VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1s      k1x      s1_track k1m      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1m      k1m      vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1c      k1x      VSS      sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk1i      k1x      VSS VSS VDD VDD k1d        sky130_fd_sc_hd__inv_1
xk2r      k2x      azd      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2s      k2x      azd      k2m      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2m      k2m      vbp      VDD      VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2c      k2x      VSS      sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
xk2i      k2x      VSS VSS VDD VDD k2d        sky130_fd_sc_hd__inv_1
xk1or    k1d k2d  VSS VSS VDD VDD k1any      sky130_fd_sc_hd__or2_1
xk1b     k1any    VSS VSS VDD VDD s1_trk_o   sky130_fd_sc_hd__buf_2

xs1enn   s1_track s1_trk_o VSS VSS VDD VDD s1enb sky130_fd_sc_hd__nor2_1
xs1enb   s1enb    VSS VSS VDD VDD s1_en_o    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Residue amplifier
* ---------------------------------------------------------------------------
xahr      ahx      amp_hold VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xahs      ahx      amp_hold ahm      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xahm      ahm      vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xahc      ahx      VSS      sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xahi      ahx      VSS VSS VDD VDD ahd        sky130_fd_sc_hd__inv_1
xapr      apx      amp_preset VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaps      apx      amp_preset apm      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xapm      apm      vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapc      apx      VSS      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xapi      apx      VSS VSS VDD VDD apd        sky130_fd_sc_hd__inv_1
xarr      arx      amp_run  VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xars      arx      amp_run  arm      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm      arm      vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarc      arx      VSS      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xari      arx      VSS VSS VDD VDD ard        sky130_fd_sc_hd__inv_1
xahb     ahd      VSS VSS VDD VDD amp_hold_o sky130_fd_sc_hd__buf_2
xapb     apd      VSS VSS VDD VDD amp_pre_o  sky130_fd_sc_hd__buf_2
xarb     ard      VSS VSS VDD VDD amp_run_o  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Strobe 1
* ---------------------------------------------------------------------------
* One pulse after each edge of the request. Rising and falling edges have
* their own delay pair, each reset at once by the opposite level, so no
* delay starts from a partly charged node.
xq1and   cmp1_en s1_en_o VSS VSS VDD VDD q1 sky130_fd_sc_hd__and2_1
xq1inv   q1       VSS VSS VDD VDD q1n      sky130_fd_sc_hd__inv_1

* Strobe delays
xq1rr     q1rx     q1       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1rs     q1rx     q1       q1rm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1rm     q1rm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1rc     q1rx     VSS      sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xq1ri     q1rx     VSS VSS VDD VDD q1rd       sky130_fd_sc_hd__inv_1
xq1fr     q1fx     q1n      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1fs     q1fx     q1n      q1fm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1fm     q1fm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1fc     q1fx     VSS      sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xq1fi     q1fx     VSS VSS VDD VDD q1fd       sky130_fd_sc_hd__inv_1

* Strobe widths
xw1rr     w1rx     q1rd     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1rs     w1rx     q1rd     w1rm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1rm     w1rm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw1rc     w1rx     VSS      sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36
xw1ri     w1rx     VSS VSS VDD VDD w1rd       sky130_fd_sc_hd__inv_1
xw1fr     w1fx     q1fd     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1fs     w1fx     q1fd     w1fm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1fm     w1fm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw1fc     w1fx     VSS      sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36
xw1fi     w1fx     VSS VSS VDD VDD w1fd       sky130_fd_sc_hd__inv_1

xp1r     w1rd q1rd VSS VSS VDD VDD p1r  sky130_fd_sc_hd__and2b_1
xp1f     w1fd q1fd VSS VSS VDD VDD p1f  sky130_fd_sc_hd__and2b_1
xp1or    p1r p1f   VSS VSS VDD VDD p1   sky130_fd_sc_hd__or2_1
xp1b     p1        VSS VSS VDD VDD stb1 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Strobe 2
* ---------------------------------------------------------------------------
* One pulse after each edge of the request. Rising and falling edges have
* their own delay pair, each reset at once by the opposite level, so no
* delay starts from a partly charged node.
xq2and   cmp2_en s2_en_o VSS VSS VDD VDD q2 sky130_fd_sc_hd__and2_1
xq2inv   q2       VSS VSS VDD VDD q2n      sky130_fd_sc_hd__inv_1

* Strobe delays
xq2rr     q2rx     q2       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2rs     q2rx     q2       q2rm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2rm     q2rm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2rc     q2rx     VSS      sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xq2ri     q2rx     VSS VSS VDD VDD q2rd       sky130_fd_sc_hd__inv_1
xq2fr     q2fx     q2n      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2fs     q2fx     q2n      q2fm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2fm     q2fm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2fc     q2fx     VSS      sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xq2fi     q2fx     VSS VSS VDD VDD q2fd       sky130_fd_sc_hd__inv_1

* Strobe widths
xw2rr     w2rx     q2rd     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2rs     w2rx     q2rd     w2rm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2rm     w2rm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw2rc     w2rx     VSS      sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36
xw2ri     w2rx     VSS VSS VDD VDD w2rd       sky130_fd_sc_hd__inv_1
xw2fr     w2fx     q2fd     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2fs     w2fx     q2fd     w2fm     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2fm     w2fm     vbn      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw2fc     w2fx     VSS      sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36
xw2fi     w2fx     VSS VSS VDD VDD w2fd       sky130_fd_sc_hd__inv_1

xp2r     w2rd q2rd VSS VSS VDD VDD p2r  sky130_fd_sc_hd__and2b_1
xp2f     w2fd q2fd VSS VSS VDD VDD p2f  sky130_fd_sc_hd__and2b_1
xp2or    p2r p2f   VSS VSS VDD VDD p2   sky130_fd_sc_hd__or2_1
xp2b     p2        VSS VSS VDD VDD stb2 sky130_fd_sc_hd__buf_2

* Estimated wiring
cws2en   s2_en_o  VSS 10f
cws1en   s1_en_o  VSS 10f
cwstb1   stb1     VSS 10f
cwstb2   stb2     VSS 10f
.ends timing
