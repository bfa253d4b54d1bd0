* ---------------------------------------------------------------------------
* zcd.sp   auto-zeroed zero-crossing detector
* ---------------------------------------------------------------------------
* vx -> C_AZ -> in1 -> stage 1 -> out1 -> stage 2 -> outn -> decision stage A
* -> xa -> NOR with az -> det. det rises when vx rises through the level it
* had when the auto-zero opened, and falls when vx falls back through it.
*
* Gain stages. Each is an lvt NMOS input and an lvt NMOS diode in parallel,
* fed by a PMOS source. Every input, diode, cascode and clamp device is the
* same unit (w=0.42 l=0.15) at the same current per unit, so an input at the
* common rest level V* gives an output at V*: stage 1's output at the
* auto-zero level is stage 2's rest, and stage 2's output is the trip of A.
* The gain follows the input-to-diode unit ratio: 3.26 and 3.93 at tt (12.8
* together, 0.83 GHz; 12.4 and 0.61 GHz at ss_hot). A diode load keeps every
* output node at a few tens of kohm, so no stage keeps a memory of its
* overdrive longer than a few hundred ps, and the stages share no reference
* node.
*
* Bias. Two legs mirror vbn (1.6 uA each at tt) into PMOS diodes of their
* own, each decoupled to VDD by a 0.2 pF MIM capacitor, so a VDD step
* reaches both sides of every PMOS source together. Leg A feeds only the two
* gain stages, whose sources never leave saturation; leg B feeds the
* decision stage and the cascode bias and nothing else, so A's switching
* stays off the gain stages. When det rises, leg A moves 0.14 mV and leg B
* 0.9 mV peak to peak (ss_cold), against the 10 mV that the old decision
* stage put on vbp. vbp is not used.
*
* Currents at tt: stage 1 18.0 uA, stage 2 11.3 uA, A 6.1 uA, legs and
* cascode bias 4.7 uA; 41.2 uA from VDD averaged over a conversion (74 uW),
* 28 to 56 uA over the corners.
*
* Decision stage A. The input unit's drain is held near V* by a cascode whose
* gate is two stacked units, so A trips at V* without the DIBL shift (about
* 15 mV between Vds = V* and 0.9 V) of a bare lvt unit. Its output xa is
* clamped near 2 V* by two stacked units, which shortens the swing to the NOR
* threshold and keeps A's source saturated where VDD allows (not at
* ss_cold, where 2 V* is above VDD less its saturation voltage). A small NOR
* of minimum devices gates det low during the auto-zero and makes det.
*
* zcd_front holds C_AZ, the auto-zero switch and the two gain stages, with
* the gate of stage 1 (g1) brought out so the bench can break the auto-zero
* loop at the inverter input; zcd ties g1 to in1.
* ---------------------------------------------------------------------------

.subckt zcd_front VDD VSS vx in1 g1 outn az azb vbn

* Coupling capacitor, about 1 pF, top plate on the floating input
xcaz     in1    vx   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Auto-zero switch and a dummy with both ends on in1, driven by azb, which
* rises one kit inverter after az falls. A half-size dummy (w=0.42) takes
* back the overlap and channel charge the switch leaves on in1. The loop
* cannot follow all of the top-plate switch's step on vx in the 1.5 ns
* before az falls (its time constant is 1.5 to 3 ns), which leaves in1 about
* 0.3 mV low; the dummy is 1.5 times half-size so that its extra charge
* raises in1 by about as much. The net trip is 0.07 to 0.13 mV above vx's
* level at every corner, against 0.28 to 0.49 mV with w=0.42.
xaz      in1    az   out1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazd     in1    azb  in1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* Leg A: 1.7 uA from vbn into a PMOS diode; each w=0.42 l=0.5 source below
* carries about twice that
xbna     pa     vbn  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.69 l=2 ad=0.2 as=0.2 pd=1.96 ps=1.96
xbpa     pa     pa   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpa     pa     VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Stage 1: 5 sources, 8 input units, 2 diode units
xp1      out1   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  m=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1      out1   g1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1      out1   out1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Stage 2: 3 sources, 5 input units, 1 diode unit
xp2      outn   pa   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  m=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2      outn   out1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2      outn   outn VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wiring
cwin1    in1    VSS  2f
cwout1   out1   VSS  2f
cwoutn   outn   VSS  2f
.ends zcd_front

.subckt zcd VDD VSS vx det az vbn vbp

xazi     az     VSS VSS VDD VDD azb sky130_fd_sc_hd__inv_1
xfe      VDD VSS vx in1 in1 outn az azb vbn zcd_front

* Leg B: decision stage and cascode bias only
xbnb     pb     vbn  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.69 l=2 ad=0.2 as=0.2 pd=1.96 ps=1.96
xbpb     pb     pb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpb     pb     VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Cascode bias: two stacked units at about the unit current, vcas = V* plus
* one unit's gate-source voltage with the same body effect as the cascode
xpc      vcas   pb   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc1     vcas   vcas vc1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc2     vc1    vc1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Decision stage A: 2 sources, 4 cascode units, 4 input units
xpA      xa     pb   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcA      xa     vcas ya   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnA      ya     outn VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Clamp of xa at about 2 V*
xk1      xa     xa   xk   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2      xk     xk   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* det = NOR(xa, az), minimum devices so that xa carries little load
xgn1     det    xa   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2     det    az   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1     gm     xa   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2     det    az   gm   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wiring
cwvx     vx     VSS  20f
cwxa     xa     VSS  2f
cwya     ya     VSS  1f
.ends zcd
