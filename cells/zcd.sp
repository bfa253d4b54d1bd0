* ---------------------------------------------------------------------------
* zcd.sp   auto-zeroed zero-crossing detector
* ---------------------------------------------------------------------------
* vx -> C_AZ -> in1 -> stage 1 -> out1 -> C_AZ2 -> in2 -> stage 2 -> outn
*    -> C_O -> ga -> decision stage A -> xa -> NOR with az -> det
* det rises when vx rises through the level it had when az fell, and falls
* when vx falls back through it.
*
* Gain stages. Each is an lvt NMOS input and an lvt NMOS diode in parallel,
* fed by PMOS sources, all of one unit (w=0.42 l=0.15 NMOS, w=0.42 l=0.5
* PMOS). The diode load holds every output at a few tens of kohm and soft-
* limits it high, so no stage keeps a memory of its overdrive for more than
* a few hundred ps. Gains at tt: stage 1 3.93, stage 2 3.92 (stage 2 runs at
* 2.3 times the current per NMOS unit, for speed); A about 80.
*
* Three auto-zero loops, all opened by az. Minimum-size units mismatch by
* tens of mV, so no stage is DC-coupled to the next (with stage 2 DC-coupled
* to stage 1, 1 of 6 mismatch samples at tt left stage 2 railed at the end
* of the auto-zero, and the trip spread 11 mV at vx):
*   loop 1: in1 to out1 (C_AZ about 1 pF on vx);
*   loop 2: in2 to outn (C_AZ2 62.5 fF from out1) biases stage 2 at its own
*           rest whatever stage 1 and 2 mismatch;
*   loop A: ga to xa (C_O 31 fF from outn) stores outn's level at the end of
*           the auto-zero as A's trip, so stage 1's and stage 2's errors at
*           that instant (mismatch, and the part of the top-plate step that
*           loop 1 has not settled) and A's own offset cancel.
* What remains is the charge of the switches as they open. Each has a dummy
* with both ends on the floating side, driven by azb one kit inverter later;
* S2's dummy is half its size. Over 8 mismatch samples at tt the rising trip
* at 12 mV/ns spreads 2.55 to 3.34 mV and det stays high at 0.44 mV above
* vx's level in every one.
*
* Bias. Two legs mirror vbn into PMOS diodes of their own, each decoupled to
* VDD by a 0.2 pF MIM capacitor, so a VDD step reaches both sides of every
* PMOS source together. Leg A feeds only the gain stages; leg B feeds A and
* the cascode bias, so A's switching stays off the gain stages (when det
* rises leg A moves 0.3 mV and leg B 0.8 mV, against 10 mV on vbp from the
* old decision stage). vbp is not used.
*
* Currents at tt: stage 1 21.8 uA, stage 2 25.4 uA, A 7.2 uA, legs and
* cascode bias 4.7 uA; 59.4 uA from VDD averaged over a conversion (107 uW),
* 40.7 to 81.1 uA over the corners.
*
* Decision stage A. Its input's drain is held by a cascode whose gate is two
* stacked units, and its output xa is clamped near 2 V* by two more, which
* shortens the swing to the NOR's threshold and keeps A's source saturated
* where VDD allows. A NOR of minimum devices holds det low during the
* auto-zero and makes det.
*
* zcd_front (C_AZ, C_AZ2, their switches, leg A, the gain stages) brings out
* the gates g1 and g2, and zcd_dec (leg B, C_O, SA, A) the gate gai, so the
* bench can break each loop at an amplifier input; zcd ties them.
* ---------------------------------------------------------------------------

.subckt zcd_front VDD VSS vx in1 g1 in2 g2 outn az azb vbn

* Coupling capacitor, about 1 pF, top plate on the floating input
xcaz     in1    vx   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* S1 and its half-size dummy
xaz      in1    az   out1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazd     in1    azb  in1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Leg A: about 1.6 uA from vbn into a PMOS diode; each w=0.42 l=0.5 source
* below carries about 3.6 uA
xbna     pa     vbn  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.69 l=2 ad=0.2 as=0.2 pd=1.96 ps=1.96
xbpa     pa     pa   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpa     pa     VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Stage 1: 6 sources, 10 input units, 2 diode units
xp1_0    out1   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1_1    out1   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1_2    out1   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1_3    out1   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1_4    out1   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1_5    out1   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_0    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_1    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_2    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_3    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_4    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_5    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_6    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_7    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_8    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1_9    out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1_0    out1   out1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1_1    out1   out1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* C_AZ2 (bottom plate on out1), S2 and its dummy. Regular devices: S2 sees
* 0.7 V across it while outn is low through a long run-up.
xcaz2    in2    out1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xaz2     in2    az   outn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazd2    in2    azb  in2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Stage 2: 7 sources, 5 input units, 1 diode unit
xp2_0    outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2_1    outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2_2    outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2_3    outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2_4    outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2_5    outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2_6    outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2_0    outn   g2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2_1    outn   g2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2_2    outn   g2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2_3    outn   g2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2_4    outn   g2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2      outn   outn VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wiring; out1 also carries C_AZ2's bottom plate
cwin1    in1    VSS  2f
cwout1   out1   VSS  4f
cwin2    in2    VSS  2f
cwoutn   outn   VSS  2f
.ends zcd_front

.subckt zcd_dec VDD VSS outn ga gai xa az azb vbn

* Leg B
xbnb     pb     vbn  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.69 l=2 ad=0.2 as=0.2 pd=1.96 ps=1.96
xbpb     pb     pb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpb     pb     VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Cascode bias: two stacked units
xpc      vcas   pb   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc1     vcas   vcas vc1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc2     vc1    vc1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* C_O (half a unit, bottom plate on ga), SA and its dummy; long devices leak
* less while xa sits at its clamp through a long run-up
xcao     outn   ga   sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xsa      ga     az   xa   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsad     ga     azb  ga   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Decision stage A: 2 sources, 2 cascode units, 2 input units
xpA_0    xa     pb   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpA_1    xa     pb   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcA_0    xa     vcas ya   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcA_1    xa     vcas ya   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnA_0    ya     gai  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnA_1    ya     gai  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Clamp of xa near 2 V*
xk1      xa     xa   xk   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2      xk     xk   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wiring; ga also carries C_O's bottom plate
cwga     ga     VSS  4f
cwxa     xa     VSS  2f
cwya     ya     VSS  1f
.ends zcd_dec

.subckt zcd VDD VSS vx det az vbn vbp

xazi     az     VSS VSS VDD VDD azb sky130_fd_sc_hd__inv_1
xfe      VDD VSS vx in1 in1 in2 in2 outn az azb vbn zcd_front
xdec     VDD VSS outn ga ga xa az azb vbn zcd_dec

* det = NOR(xa, az), minimum devices so that xa carries little load
xgn1     det    xa   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2     det    az   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1     gm     xa   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2     det    az   gm   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wiring
cwvx     vx     VSS  20f
.ends zcd
