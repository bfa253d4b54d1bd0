* ---------------------------------------------------------------------------
* refs.sp   reference decoupling, filtered copies and preset tap
* ---------------------------------------------------------------------------
* VDD is left unconnected so that no supply path reaches vcm_s, vrefl_s or vpre.

.subckt refs VDD VSS vref vcm vrefl vrefh vcm_s vrefl_s vpre

* ---------------------------------------------------------------------------
* Pin decoupling
* ---------------------------------------------------------------------------
* vref: lvt gate capacitors, inverted at 1.0 V even at ss -40 C (6 x 1.7 pF)
xdref1 VSS vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdref2 VSS vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdref3 VSS vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdref4 VSS vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdref5 VSS vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdref6 VSS vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vrefh: regular gate capacitors, 1.3 V is well above threshold (6 x 1.7 pF)
xdrh1 VSS vrefh VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrh2 VSS vrefh VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrh3 VSS vrefh VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrh4 VSS vrefh VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrh5 VSS vrefh VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrh6 VSS vrefh VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vcm: MIM, a gate would sit near threshold at 0.5 V (6 x 1.7 pF)
xdcm1 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdcm2 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdcm3 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdcm4 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdcm5 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdcm6 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* vrefl: MIM, 0.3 V is below threshold (6 x 1.7 pF)
xdrl1 vrefl VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdrl2 vrefl VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdrl3 vrefl VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdrl4 vrefl VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdrl5 vrefl VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdrl6 vrefl VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* ---------------------------------------------------------------------------
* vcm_s filter
* ---------------------------------------------------------------------------
* 10.2 pF so the 1 pC dump of vx at h0 steps it by under 80 mV; about 10 ns
* with the 2.7 pF of sampling nodes attached at h0
xrcm vcm vcm_s VSS sky130_fd_pr__res_high_po w=2 l=3
xccm1 vcm_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccm2 vcm_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccm3 vcm_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccm4 vcm_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccm5 vcm_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccm6 vcm_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* ---------------------------------------------------------------------------
* vrefl_s filter
* ---------------------------------------------------------------------------
* 10.2 pF (80 x C2) halves the stage-1 trial residue that C2 couples back to vx
xrrl vrefl vrefl_s VSS sky130_fd_pr__res_high_po w=2 l=4.5
xcrl1 vrefl_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcrl2 vrefl_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcrl3 vrefl_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcrl4 vrefl_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcrl5 vrefl_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcrl6 vrefl_s VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* ---------------------------------------------------------------------------
* vpre tap, 5/6 of vrefl
* ---------------------------------------------------------------------------
* six equal units of about 17 kohm, 3 uA from the vrefl pin
xrp1 vrefl vpre  VSS sky130_fd_pr__res_high_po w=0.5 l=24
xrp2 vpre  ntap2 VSS sky130_fd_pr__res_high_po w=0.5 l=24
xrp3 ntap2 ntap3 VSS sky130_fd_pr__res_high_po w=0.5 l=24
xrp4 ntap3 ntap4 VSS sky130_fd_pr__res_high_po w=0.5 l=24
xrp5 ntap4 ntap5 VSS sky130_fd_pr__res_high_po w=0.5 l=24
xrp6 ntap5 VSS   VSS sky130_fd_pr__res_high_po w=0.5 l=24

* 10.2 pF keeps the 24 fC preset charge under 2.5 mV; 14 kohm source, 140 ns
xcpr1 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcpr2 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcpr3 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcpr4 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcpr5 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcpr6 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* Estimated wiring
cwvcms  vcm_s   VSS 30f
cwvrefs vrefl_s VSS 30f
cwvpre  vpre    VSS 20f
.ends refs
