* ---------------------------------------------------------------------------
* resamp.sp   ramp source, stop latch and bias lines
* ---------------------------------------------------------------------------

.subckt resamp VDD VSS vrefh vout vrefl_s vpre det hold pre run vbn vbp

* ---------------------------------------------------------------------------
* Bias lines
* ---------------------------------------------------------------------------

* 5 uA master, about 107 kohm in four strips
xr1  vrefh rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=26
xr2  rb1   rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=26
xr3  rb2   rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=26
xr4  rb3   vbn VSS sky130_fd_pr__res_high_po w=0.35 l=26
xmbn vbn   vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS line, 1:1 copy of the master
xmbs vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated bias routing to zcd and timing
cwbn vbn VSS 0.2p
cwbp vbp VSS 0.2p

* ---------------------------------------------------------------------------
* Ramp source and fine sink
* ---------------------------------------------------------------------------

* The source has its own wide, long diode so that it stays saturated up to
* vout = 1.35 V at 1.71 V. 60/40 of 5 uA, less the 1.5 uA sink, gives
* 12 mV/ns into the 0.49 pF on vout.
xmrs vramp vbn   VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=2 ad=0.58  as=0.58  pd=4.58   ps=4.58
xmrd vramp vramp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6  as=11.6  pd=80.58  ps=80.58
xmsr ramp  vramp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4  as=17.4  pd=120.58 ps=120.58

* Steering pair, small to keep channel charge off vout
xmso vout gout  ramp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd dump gdump ramp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Dump diode, about 0.8 V at 7.5 uA
xmdd dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fine sink, 0.3 of the master (1.5 uA, 3 mV/ns down). It stays on vout
* from run through the coarse ramp to the fine stop, so its switch moves
* only at the start of the ramp and at the fine stop.
xmsk sinkd vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
* Minimum switch: about 0.2 fC of channel charge reaches vout at the stop
xmko vout  gsink sinkd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkd VDD   gskd  sinkd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Coarse stop latch and source steering
* ---------------------------------------------------------------------------

* The out switch opens one gate after stopb falls and the dump switch closes
* one inverter later, so no current is shared between vout and dump at the stop.
xirun run   VSS VSS VDD VDD runb  sky130_fd_sc_hd__inv_1
xnset det   stop  VSS VSS VDD VDD stopb sky130_fd_sc_hd__nor2_1
xnclr runb  stopb VSS VSS VDD VDD stop  sky130_fd_sc_hd__nor2_1
xnout run   stopb VSS VSS VDD VDD gout  sky130_fd_sc_hd__nand2_1
xidmp gout  VSS VSS VDD VDD gdump sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Fine stop latch and sink steering
* ---------------------------------------------------------------------------

* Armed a minimum sink time, about 1 ns, after the coarse stop, so that a
* short disturbance of det at the coarse stop cannot end the fine ramp
* early. Four inverters with gate loads; the kit's delay gates are avoided
* because their hvt PMOS fails the model's parameter check at ss -40 C.
xdl1  stopb VSS VSS VDD VDD arm1  sky130_fd_sc_hd__inv_1
xdl2  arm1  VSS VSS VDD VDD arm2  sky130_fd_sc_hd__inv_1
xdl3  arm2  VSS VSS VDD VDD arm3  sky130_fd_sc_hd__inv_1
xdl4  arm3  VSS VSS VDD VDD armb  sky130_fd_sc_hd__inv_1
xdc1  VSS   arm1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2  VSS   arm2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc3  VSS   arm3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfset det   armb   VSS VSS VDD VDD fset   sky130_fd_sc_hd__nor2_1
xfclr runb  fstopb VSS VSS VDD VDD fstop  sky130_fd_sc_hd__nor2_1
xfq   fset  fstop  VSS VSS VDD VDD fstopb sky130_fd_sc_hd__nor2_1
xksk  runb  fstop  VSS VSS VDD VDD gsink  sky130_fd_sc_hd__nor2_1
xikd  gsink VSS VSS VDD VDD gskd sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Hold and preset switches
* ---------------------------------------------------------------------------

* NMOS alone passes 0.3 and 0.25 V. The preset settles in about 2 ns at
* w = 0.5, so it is kept small.
xmhd vout hold vrefl_s VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmpr vout pre  vpre    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimated wiring
cwout  vout VSS 15f
cwramp ramp  VSS 5f
cwsink sinkd VSS 2f

.ends resamp
