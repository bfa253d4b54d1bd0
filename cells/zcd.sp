* ---------------------------------------------------------------------------
* zcd.sp   auto-zeroed zero-crossing detector
* ---------------------------------------------------------------------------

.subckt zcd VDD VSS vx det az vbn vbp

* ---------------------------------------------------------------------------
* Coupling capacitor and auto-zero switch
* ---------------------------------------------------------------------------
* Top plate on the floating inverter input, bottom plate on vx
xcaz     in1    vx   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* Small switch: its injection is about 0.3 mV on in1, a constant offset
xaz      in1    az   out1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Mid-level replica
* ---------------------------------------------------------------------------
* Same current density as every gain stage, so each stage rests at vmid
xrps     rpa    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpc     vmid   vmid rpa  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn      vmid   vmid VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Inverter 1, 20 uA, gain about 4 with 10 kohm
* ---------------------------------------------------------------------------
* The load to vmid keeps the gain low so the output pole stays
* near 0.1 ns. A plain starved inverter has a gain of hundreds and a pole
* of several ns. Four 5 uA units keep the replica's current density.
xs1pa    s1a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pb    s1a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pc    s1a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pd    s1a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1pa    out1   in1  s1a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1pb    out1   in1  s1a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1pc    out1   in1  s1a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1pd    out1   in1  s1a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1na    out1   in1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1nb    out1   in1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1nc    out1   in1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1nd    out1   in1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1      out1   vmid VSS sky130_fd_pr__res_high_po w=0.35 l=10.75

* ---------------------------------------------------------------------------
* Inverter 2, 15 uA, gain about 4 with 13 kohm
* ---------------------------------------------------------------------------
* Three units: out2 rises on its starved pull-up, the slowest edge of the
* chain, and at 5 uA the detector's time constant was 0.8 ns.
xs2pa    s2a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pb    s2a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pc    s2a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2pa    out2   out1 s2a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2pb    out2   out1 s2a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2pc    out2   out1 s2a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2na    out2   out1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2nb    out2   out1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2nc    out2   out1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2      out2   vmid VSS sky130_fd_pr__res_high_po w=0.35 l=14.3
* The input device can pull out2 to VSS, and the starved pull-up would then
* take about 1 ns to slew back, shortening the delay for low residues.
* This clamp holds out2 within about 0.35 V of vmid.
xc2      vmid   vmid out2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Decision stage, 5 uA, full swing
* ---------------------------------------------------------------------------
xs3p     s3a    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3p     out3   out2 s3a  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n     out3   out2 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output held low while az is on, so the gate sees no crowbar at mid-rail
xdet     out3   az   VSS VSS VDD VDD det sky130_fd_sc_hd__nor2_1

* Local bias decoupling. The starve gates share vbp, and the decision
* stage's starve in triode kicks it by about 10 mV with an 8 ns memory.
xcbp     vbp    VDD  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Estimated wiring
cwvx     vx     VSS  20f
cwin1    in1    VSS  2f
cwout1   out1   VSS  2f
cwout2   out2   VSS  2f
.ends zcd
