* ---------------------------------------------------------------------------
* zcd.sp   auto-zeroed zero-crossing detector
* ---------------------------------------------------------------------------

.subckt zcd VDD VSS vx det az vbn vbp

* ---------------------------------------------------------------------------
* Private bias line
* ---------------------------------------------------------------------------

* One gate on vbn, drain on a quiet node, so the shared lines see no kick.
* vbp is not used. The cap holds bias to VDD, so every tail keeps its
* current through a supply step.
xbcopy   bias   vbn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Wide diode keeps every tail 0.15 V from triode at ss_cold
xbdiode  bias   bias VDD  VDD sky130_fd_pr__pfet_01v8     w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcbias   VDD    bias sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---------------------------------------------------------------------------
* Coupling capacitor and auto-zero switch
* ---------------------------------------------------------------------------

* Bottom plate on vx, where its parasitic cancels with the rest of vx
xcaz     sense  vx   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* The loop is closed around both gain stages, which cancels the offset of
* stage 2 as well and speeds up the settling of the 1 pF.
xaz      sense  az   secondb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Stage 1, 10 uA, gain about 4
* ---------------------------------------------------------------------------

* Both loads return to one diode that always carries the whole tail
* current, so the output common mode stays put however the pair is steered.
xt1a     tail1  bias VDD  VDD   sky130_fd_pr__pfet_01v8     w=16 l=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1b     tail1  bias VDD  VDD   sky130_fd_pr__pfet_01v8     w=16 l=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1a     firsta sense    tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1b     firstb replica  tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr1a     firsta sink1 VSS sky130_fd_pr__res_high_po w=0.35 l=53
xr1b     firstb sink1 VSS sky130_fd_pr__res_high_po w=0.35 l=53
xs1a     sink1  sink1 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs1b     sink1  sink1 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs1c     sink1  sink1 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs1d     sink1  sink1 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* Replica of the stage output level
* ---------------------------------------------------------------------------

* Half of stage 1 at balance, its input device diode-connected
xtr      tailr  bias VDD  VDD   sky130_fd_pr__pfet_01v8     w=16 l=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr      replica replica tailr tailr sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrr      replica sinkr VSS sky130_fd_pr__res_high_po w=0.35 l=53
xsra     sinkr  sinkr VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsrb     sinkr  sinkr VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xcrep    replica VSS  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---------------------------------------------------------------------------
* Stage 2, same unit as stage 1
* ---------------------------------------------------------------------------

xt2a     tail2  bias VDD  VDD   sky130_fd_pr__pfet_01v8     w=16 l=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2b     tail2  bias VDD  VDD   sky130_fd_pr__pfet_01v8     w=16 l=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2a     seconda firsta tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2b     secondb firstb tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr2a     seconda sink2 VSS sky130_fd_pr__res_high_po w=0.35 l=53
xr2b     secondb sink2 VSS sky130_fd_pr__res_high_po w=0.35 l=53
xs2a     sink2  sink2 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs2b     sink2  sink2 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs2c     sink2  sink2 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs2d     sink2  sink2 VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* Decision stage, 5 uA tail, rail-to-rail output
* ---------------------------------------------------------------------------

* Every device that reaches a rail is a local mirror, never a bias line
xt3      tail3  bias VDD  VDD   sky130_fd_pr__pfet_01v8     w=16 l=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
xp3a     loada  secondb tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3b     loadb  seconda tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3a     loada  loada VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
xn3b     loadb  loadb VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
xn3c     mirror loadb VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
xp3c     mirror mirror VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
xp3d     decide mirror VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
xn3d     decide loada VSS VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58

* Output held low while az is on, so the stop latch sees nothing
xdet     decide az VSS VSS VDD VDD det sky130_fd_sc_hd__nor2_1

* ---------------------------------------------------------------------------
* Estimated wiring
* ---------------------------------------------------------------------------

cwvx     vx     VSS  10f
cwsense  sense  VSS  2f
cwfirsta firsta VSS  2f
cwfirstb firstb VSS  2f
cwseconda seconda VSS 2f
cwsecondb secondb VSS 2f
cwdecide decide VSS  2f
.ends zcd
