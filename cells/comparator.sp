* ---------------------------------------------------------------------------
* comparator.sp   biased preamplifier, StrongARM and SR latch
* ---------------------------------------------------------------------------

.subckt comparator VDD VSS vbp inp inn stb out

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* Tail, two 5 uA mirror units of the vbp diode
xtl1     ptail  vbp   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4   l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58
xtl2     ptail  vbp   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4   l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58

* Input pair, four 8 x 1 um lvt units a side. A regular pair would need the
* tail at 1.58 V at ss -40 C, leaving the tail source in triode at 1.71 V.
* Wells go to VDD on purpose: the body effect lifts the tail by about
* 0.15 V, which the pair needs over the load at ff 105 C.
xip1     prem   inp   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xip2     prem   inp   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xip3     prem   inp   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xip4     prem   inp   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xin1     prep   inn   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xin2     prep   inn   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xin3     prep   inn   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xin4     prep   inn   ptail VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58

* lvt diode loads in strong inversion for a gain near 2.5. Regular loads
* sit at 0.82 to 0.9 V, which puts the input pair in triode at ff 105 C.
xlp      prep   prep  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1   l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58
xlm      prem   prem  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1   l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Strobe buffer
* ---------------------------------------------------------------------------
* One buf_2 drives the tail switch and the four reset gates
xstbbuf  stb    VSS VSS VDD VDD clk  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* lvt NMOS input, 4 um2 a side so that its offset over the preamplifier
* gain stays near 1.5 mV. The preamplifier output sits one lvt diode above
* VSS (0.7 to 0.8 V), so this pair starts with the overdrive of the loads
* at every corner.
xsat     sat    clk   VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16  pd=8.58  ps=8.58
xsap     dp     prep  sat   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xsam     dm     prem  sat   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58

* Regenerative pairs, minimum length on small nodes for fast regeneration
xrnp     op     om    dp    VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58
xrnm     om     op    dm    VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58
xrpp     op     om    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58
xrpm     om     op    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58

* Reset to VDD, 1 um clears every node well within the reset phase
xstp     op     clk   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58
xstm     om     clk   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58
xsdp     dp     clk   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58
xsdm     dm     clk   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* SR latch and output
* ---------------------------------------------------------------------------
* Inverters keep the latch state off op and om. A gate input of the latch
* loads op and om with a capacitance that follows the stored decision, which
* would give the StrongARM a memory.
xsip     op     VSS VSS VDD VDD setp       sky130_fd_sc_hd__inv_1
xsim     om     VSS VSS VDD VDD setm       sky130_fd_sc_hd__inv_1
xnq      setm   qb    VSS VSS VDD VDD q    sky130_fd_sc_hd__nor2_1
xnqb     setp   q     VSS VSS VDD VDD qb   sky130_fd_sc_hd__nor2_1
xoutinv  qb     VSS VSS VDD VDD out        sky130_fd_sc_hd__inv_2

* Estimated wiring
cwprep   prep   VSS 3f
cwprem   prem   VSS 3f
cwtail   ptail  VSS 4f
cwsat    sat    VSS 2f
.ends comparator
