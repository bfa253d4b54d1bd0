* ---------------------------------------------------------------------------
* comparator.sp   PMOS-input StrongARM with SR latch
* ---------------------------------------------------------------------------

.subckt comparator VDD VSS inp inn stb out

* ---------------------------------------------------------------------------
* Strobe driver
* ---------------------------------------------------------------------------
* stbb low opens the tail and releases the reset devices
xstbinv  stb    VSS VSS VDD VDD stbb    sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Tail and input pair
* ---------------------------------------------------------------------------
* Tail wide enough to settle the integration phase within 1 ns
xtail    tail   stbb VDD  VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair, four 3 x 1 um units a side, regular PMOS on purpose. Its
* vth0 mismatch slope is 5.9 mV um against 10.9 for the lvt device, so
* 12 um2 a side gives 2.4 mV sigma for the pair where lvt would need 33 um2
* and three times the kick on vx. Wells on the tail node.
xinp1    drp    inp  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinp2    drp    inp  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinp3    drp    inp  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinp4    drp    inp  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn1    drn    inn  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn2    drn    inn  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn3    drn    inn  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn4    drn    inn  tail tail sky130_fd_pr__pfet_01v8     w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* Regenerative pairs
* ---------------------------------------------------------------------------
* keep rises when inp is above inn. Small devices keep the load on drp and
* drn low, and their offset is divided by the integration gain.
xlpk     keep   drop drn  VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpd     drop   keep drp  VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnk     keep   drop VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnd     drop   keep VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset to VSS, sized to clear the nodes within 2 ns
xrsp     drp    stbb VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn     drn    stbb VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsk     keep   stbb VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsd     drop   stbb VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* SR latch and output
* ---------------------------------------------------------------------------
xnorq    drop   qb   VSS VSS VDD VDD q   sky130_fd_sc_hd__nor2_1
xnorqb   keep   q    VSS VSS VDD VDD qb  sky130_fd_sc_hd__nor2_1
xoutinv  qb     VSS VSS VDD VDD out      sky130_fd_sc_hd__inv_2

* Estimated wiring
cwdrp    drp    VSS 4f
cwdrn    drn    VSS 4f
cwtail   tail   VSS 6f
.ends comparator
