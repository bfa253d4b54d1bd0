* ---------------------------------------------------------------------------
* sar1_dac.sp   stage-1 input, reference and top-plate switches
* ---------------------------------------------------------------------------

.subckt sar1_dac VDD VSS vin vref vcm vcm_s vx vr1 p8 p4 p2 p1 pd top trk en
+ b3 b2 b1 b0 half

* ---------------------------------------------------------------------------
* Control decode
* ---------------------------------------------------------------------------
* track gate drive; trk_b carries about 0.2 pF of PMOS gate
xitrkb trk   VSS VSS VDD VDD trk_b sky130_fd_sc_hd__inv_4
xitrkn trk_b VSS VSS VDD VDD trk_n sky130_fd_sc_hd__inv_2
xienb  en    VSS VSS VDD VDD en_b  sky130_fd_sc_hd__inv_1

* reference gates, active low
xnr8 en b3 VSS VSS VDD VDD ref8_b sky130_fd_sc_hd__nand2_2
xnr4 en b2 VSS VSS VDD VDD ref4_b sky130_fd_sc_hd__nand2_1
xnr2 en b1 VSS VSS VDD VDD ref2_b sky130_fd_sc_hd__nand2_1
xnr1 en b0 VSS VSS VDD VDD ref1_b sky130_fd_sc_hd__nand2_1
xacm en half VSS VSS VDD VDD cm_d sky130_fd_sc_hd__and2_1

* ground gates
xng8 en_b b3   VSS VSS VDD VDD gnd8 sky130_fd_sc_hd__nor2_1
xng4 en_b b2   VSS VSS VDD VDD gnd4 sky130_fd_sc_hd__nor2_1
xng2 en_b b1   VSS VSS VDD VDD gnd2 sky130_fd_sc_hd__nor2_1
xng1 en_b b0   VSS VSS VDD VDD gnd1 sky130_fd_sc_hd__nor2_1
xngd en_b half VSS VSS VDD VDD gndd sky130_fd_sc_hd__nor2_1

* ---------------------------------------------------------------------------
* Top plate and reference node reset
* ---------------------------------------------------------------------------
* vx and vr1 get identical switches on one gate net, so their injection and
* the comparator kick stay common mode
xmtx vx  top vcm_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtr vr1 top vcm_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vr1 capacitance, 18 units as C1 + C2
xcr01 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr02 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr03 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr04 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr05 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr06 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr07 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr08 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr09 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr10 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr11 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr12 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr13 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr14 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr15 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr16 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr17 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr18 vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* 25 fF trim stands for the detector input that only vx carries
xcrtr vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38

* ---------------------------------------------------------------------------
* Input transmission gates
* ---------------------------------------------------------------------------
* lvt pair, PMOS 12x NMOS: at ss -40 C the NMOS alone stalls near 0.8 V and
* the PMOS is 17 kohm um at 1.0 V. Binary with the group, so every plate
* tracks with the same time constant; p1 and pd keep the p2 size.
xtn8 vin trk_n p8 VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtp8 vin trk_b p8 VDD sky130_fd_pr__pfet_01v8_lvt w=24  l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58
xtn4 vin trk_n p4 VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtp4 vin trk_b p4 VDD sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58
xtn2 vin trk_n p2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xtp2 vin trk_b p2 VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58
xtn1 vin trk_n p1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xtp1 vin trk_b p1 VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58
xtnd vin trk_n pd VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xtpd vin trk_b pd VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Reference switches
* ---------------------------------------------------------------------------
* lvt PMOS sized for ss -40 C: p8 about 1 kohm, 0.3 pF seen, 6 tau in 2 ns
xsr8 p8 ref8_b vref VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsr4 p4 ref4_b vref VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsr2 p2 ref2_b vref VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsr1 p1 ref1_b vref VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58

* dummy to VCM, 0.5 V leaves an lvt NMOS 1.2 V of drive
xsrd pd cm_d vcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ground switches
xsg8 p8 gnd8 VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsg4 p4 gnd4 VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsg2 p2 gnd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsg1 p1 gnd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsgd pd gndd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimated wiring
cwvin  vin   VSS 15f
cwvref vref  VSS 10f
cwvcms vcm_s VSS 5f
cwvr1  vr1   VSS 20f
cwtrkb trk_b VSS 10f
cwtrkn trk_n VSS 5f
.ends sar1_dac
