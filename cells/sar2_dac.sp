* ---------------------------------------------------------------------------
* sar2_dac.sp   stage-2 7-bit capacitor DAC and its switches
* ---------------------------------------------------------------------------

.subckt sar2_dac VDD VSS vout vrefl vrefh vcm_s top2 vr2 top trk en b6 b5 b4 b3 b2 b1 b0

* ---------------------------------------------------------------------------
* Array
* ---------------------------------------------------------------------------
* Unit 2.65 fF (1 um square, the smallest allowed), 128 units, 0.34 pF.
* The unit lines below are written by scripts/sar2_caps.tcl.

* b6, 64 units
xc6_00 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_01 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_02 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_03 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_04 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_05 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_06 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_07 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_08 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_09 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_10 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_11 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_12 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_13 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_14 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_15 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_16 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_17 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_18 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_19 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_20 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_21 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_22 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_23 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_24 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_25 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_26 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_27 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_28 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_29 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_30 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_31 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_32 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_33 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_34 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_35 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_36 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_37 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_38 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_39 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_40 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_41 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_42 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_43 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_44 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_45 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_46 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_47 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_48 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_49 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_50 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_51 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_52 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_53 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_54 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_55 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_56 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_57 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_58 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_59 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_60 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_61 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_62 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_63 top2 p6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* b5, 32 units
xc5_00 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_01 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_02 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_03 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_04 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_05 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_06 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_07 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_08 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_09 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_10 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_11 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_12 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_13 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_14 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_15 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_16 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_17 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_18 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_19 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_20 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_21 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_22 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_23 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_24 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_25 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_26 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_27 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_28 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_29 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_30 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_31 top2 p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* b4, 16 units
xc4_00 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_01 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_02 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_03 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_04 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_05 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_06 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_07 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_08 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_09 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_10 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_11 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_12 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_13 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_14 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_15 top2 p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* b3, 8 units
xc3_00 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_01 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_02 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_03 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_04 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_05 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_06 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_07 top2 p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* b2, 4 units
xc2_00 top2 p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_01 top2 p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_02 top2 p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_03 top2 p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* b1, 2 units
xc1_00 top2 p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_01 top2 p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* b0, 1 unit
xc0_00 top2 p0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Dummy unit
xcd_00 top2 pd sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ---------------------------------------------------------------------------
* Top plate and comparator reference
* ---------------------------------------------------------------------------

* vr2 copies top2's switch and capacitance so that both take the same
* charge when top opens, and it holds vcm_s as sampled for every trial.
xbtop top  VSS VSS VDD VDD topg sky130_fd_sc_hd__buf_2
* 1 um keeps top2 within 0.3 ns of vcm_s while it tracks
xmtop top2 topg vcm_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref vr2  topg vcm_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcref vr2  VSS sky130_fd_pr__cap_mim_m3_1 w=12.86 l=12.86

* ---------------------------------------------------------------------------
* Reference switches
* ---------------------------------------------------------------------------

xien en VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_2

* Gate drive, NAND to the VREFH side and NOR to the VREFL side
xnh6 en  b6 VSS VSS VDD VDD hb6 sky130_fd_sc_hd__nand2_1
xnl6 enb b6 VSS VSS VDD VDD lo6 sky130_fd_sc_hd__nor2_1
xnh5 en  b5 VSS VSS VDD VDD hb5 sky130_fd_sc_hd__nand2_1
xnl5 enb b5 VSS VSS VDD VDD lo5 sky130_fd_sc_hd__nor2_1
xnh4 en  b4 VSS VSS VDD VDD hb4 sky130_fd_sc_hd__nand2_1
xnl4 enb b4 VSS VSS VDD VDD lo4 sky130_fd_sc_hd__nor2_1
xnh3 en  b3 VSS VSS VDD VDD hb3 sky130_fd_sc_hd__nand2_1
xnl3 enb b3 VSS VSS VDD VDD lo3 sky130_fd_sc_hd__nor2_1
xnh2 en  b2 VSS VSS VDD VDD hb2 sky130_fd_sc_hd__nand2_1
xnl2 enb b2 VSS VSS VDD VDD lo2 sky130_fd_sc_hd__nor2_1
xnh1 en  b1 VSS VSS VDD VDD hb1 sky130_fd_sc_hd__nand2_1
xnl1 enb b1 VSS VSS VDD VDD lo1 sky130_fd_sc_hd__nor2_1
xnh0 en  b0 VSS VSS VDD VDD hb0 sky130_fd_sc_hd__nand2_1
xnl0 enb b0 VSS VSS VDD VDD lo0 sky130_fd_sc_hd__nor2_1
xild enb VSS VSS VDD VDD lod sky130_fd_sc_hd__inv_1

* MSB sized for settling well inside 5 ns from 50 ohm pins; the others
* scale with their group down to the minimum width, for equal RC
xmh6 p6 hb6 vrefh VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xml6 p6 lo6 vrefl VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmh5 p5 hb5 vrefh VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xml5 p5 lo5 vrefl VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmh4 p4 hb4 vrefh VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xml4 p4 lo4 vrefl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh3 p3 hb3 vrefh VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xml3 p3 lo3 vrefl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh2 p2 hb2 vrefh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml2 p2 lo2 vrefl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh1 p1 hb1 vrefh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml1 p1 lo1 vrefl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh0 p0 hb0 vrefh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml0 p0 lo0 vrefl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld pd lod vrefl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Tracking switches, bootstrapped
* ---------------------------------------------------------------------------

* The gate boot sits at vout + VDD while trk is high, so every tracking
* switch sees the same gate drive over 0.3 to 1.3 V.
xitk trk VSS VSS VDD VDD trkb sky130_fd_sc_hd__inv_4

* Boost capacitor, 0.3 pF, about seven times the gate load, for a gate
* drive of 1.5 to 1.7 V. boost then stays above VDD down to the 0.25 V
* preset, so the charge PMOS is never turned on while trk is high.
xcbs boost bottom sky130_fd_pr__cap_mim_m3_1 w=12.07 l=12.07

* Charge to VDD while trk is low. Every PMOS here has its well on boost.
* xmch is drawn at l = 0.5 because boost stands up to 1 V above VDD at the
* top levels. At l = 0.15 its off current there was about 17 nA at ff_hot,
* drawn from vout through the capacitor; at l = 0.5 it is a few pA.
xmch boost boot  VDD   boost sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xmbl bottom trkb VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* Boost onto the gates while trk is high. The 1 um kick (xmpk) must beat
* the 0.42 um PMOS that returns pass to boost.
xmbt boot  pass  boost boost sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xmpo pass  boot  boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpk pass  trk   bottom VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmph pass  boot  bottom VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin bottom boot vout  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* Gate discharge, cascoded because boot reaches vout + VDD. It opens the
* switches within 0.1 ns of trkb.
xmgc boot  VDD  gdis VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgl gdis  trkb VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gdis is held at VDD while trk is high. Left floating, it started each
* frame anywhere from 1.3 to 3.6 V, and below VDD the cascode drew current
* from boot, which moved a held vout by up to 1 mV at ff_hot. Minimum size,
* as it only holds the node.
xmgp gdis  trkb VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Switches, lvt, 190 to 310 ohm in parallel, widths in step with the groups
xmt6 p6 boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xmt5 p5 boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmt4 p4 boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xmt3 p3 boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2 p2 boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1 p1 boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt0 p0 boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtd pd boot vout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wiring
cwtop  top2  VSS 10f
cwref  vr2   VSS 10f
cwout  vout  VSS 15f
cwboot boot  VSS 3f
cwp6   p6    VSS 4f
cwp5   p5    VSS 2f

.ends sar2_dac
