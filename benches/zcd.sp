zero-crossing detector on the stage-1 array
* ---------------------------------------------------------------------------
* zcd.sp   detector auto-zero, stability, delays, supply step and fine edge
* ---------------------------------------------------------------------------

.param rate    = 25
.param vin     = 0.5
.param topen   = 100n
.param step    = 0
.param shift   = 0
.param supstep = 0
.param tstep   = 90n
.param vstop   = 1.33
.param thold   = 1u
.param frate   = 0
.param dts     = 1

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

* The detector has its own ammeter so that zcd_ua leaves resamp out
vdd    vddsrc 0      {vdd}
vsup   vddstep vddsrc pwl(0 0 {tstep} 0 {tstep+1n} {supstep})
rvdd   vddstep vdd   1
vmeas  vdd    vddz   0

* Real bias from resamp with its ramp steered to dump and held at vrefl_s
vrh    vrefhsrc 0    {vrefh}
rrh    vrefhsrc vrefh 50
vrl    vreflsrc 0    {vrefl}
rrl    vreflsrc vrefls 50
vpre   vpre   0      0.25
xres   vdd 0 vrefh rsvout vrefls vpre det vdd 0 0 vbn vbp resamp

* Step scale, read by the control block
vdts   ndts   0      {dts}
rdts   ndts   0      1k

* ---------------------------------------------------------------------------
* vcm_s stand-in and top-plate switch
* ---------------------------------------------------------------------------
* The top-plate switch is the one in sar1_dac (regular NMOS, w=1); its
* injection is the step the auto-zero loop must follow before it opens.

vcm    vcmsrc 0 {vcm}
rcm    vcmsrc vcms 2k
ccm    vcms   0 5p
vtopd  topd 0 pwl(0 0 3n 0 4n {vdd} {topen} {vdd} {topen+1n} 0)
xtopb  topd 0 0 vdd vdd top sky130_fd_sc_hd__buf_2
xswx   vx top vcms 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Auto-zero from 3 ns to 1.5 ns after the top plate opens
vazd   azd 0 pwl(0 0 3n 0 4n {vdd} {topen+1.5n} {vdd} {topen+2.5n} 0)
xazb   azd 0 0 vdd vdd az sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Stage-1 array
* ---------------------------------------------------------------------------

* Track vin, B1..B4 trials that swing vx about 0.2 V each way, then k1 = 7
* with the dummy to VSS at 200 ns. step moves the dummy plate after the
* auto-zero for the small-signal test.
xarray vx b8 b4 b2 b1 bd vout 0 caparray
vb8    b8s 0 pwl(0 {vin} {shift+102.5n} {vin} {shift+103.5n} {vref} {shift+127.5n} {vref} {shift+128.5n} 0)
vb4    b4s 0 pwl(0 {vin} {shift+102.5n} {vin} {shift+103.5n} 0 {shift+127.5n} 0 {shift+128.5n} {vref})
vb2    b2s 0 pwl(0 {vin} {shift+102.5n} {vin} {shift+103.5n} 0 {shift+152.5n} 0 {shift+153.5n} {vref})
vb1    b1s 0 pwl(0 {vin} {shift+102.5n} {vin} {shift+103.5n} 0 {shift+177.5n} 0 {shift+178.5n} {vref})
vbd    bdsum 0 pwl(0 {vin} {shift+102.5n} {vin} {shift+103.5n} {vcm} {shift+200n} {vcm} {shift+201n} 0)
vstep  bds bdsum pwl(0 0 110n 0 110.01n {step})
rb8    b8s b8 200
rb4    b4s b4 200
rb2    b2s b2 200
rb1    b1s b1 200
rbd    bds bd 200

* vout held at vrefl, preset to 0.25 V at 200 ns, ramp from 225 ns at rate
* (mV/ns) up to vstop, held there for thold, then down at frate (mV/ns).
* With the defaults it ramps to 1.33 V and stays.
vramp  vramps 0 pwl(0 {vrefl} {shift+200n} {vrefl} {shift+201n} 0.25 {shift+225n} 0.25
+      {shift+225n+(vstop-0.25)*1n/(rate*1e-3)} {vstop}
+      {shift+225n+(vstop-0.25)*1n/(rate*1e-3)+thold} {vstop}
+      {shift+225n+(vstop-0.25)*1n/(rate*1e-3)+thold+200n} {vstop-frate*0.2})
rramp  vramps vout 100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xdut   vddz 0 vx det az vbn vbp zcd

* ---------------------------------------------------------------------------
* Time step
* ---------------------------------------------------------------------------
* At the default reltol of 1e-3 the fine-phase figures followed the number
* of steps. fine_runup_mv at tt was 0.125 mV with 20 ps steps throughout,
* 0.116 mV with 10 ps and 0.028 mV with 20 ps at reltol 1e-5, since it is
* 9.6 times a difference of two trips at vx and a few uV there matter.
* trtol = 70 keeps the truncation check where reltol 1e-4 would put it.
.options reltol=1e-5 trtol=70

* Sines on 1 pF bench capacitors hold the step near a twelfth of their period
* in a window about each event that sets a figure, and 1 ns holds it
* elsewhere. A sine met by a step that is already long aliases and forces
* nothing, so every window opens on a pwl breakpoint, and no period is a
* whole fraction of 1 ns. A sine and a cosine on an offset keep the
* truncation check from rejecting steps. The windows are:
*   open   the top plate and auto-zero opening
*   near   the ramp, from 20 mV of vout before the expected crossing to 8 ns
*          after it, shut while the auto-zero is still closed
*   back   the fine ramp down, from the end of the hold
*   tauw   the dummy-plate step
* vcross is the level of vout at which vx crosses for a given vin. It is
* within a few mV of the real one at every corner.
*
* dts scales every period and the 1 ns. signoff's --at cannot change it,
* because the last .param of a name wins. The halved run uses a copy of this
* deck with .param dts = 0.5 placed just before the control section.
.param open_period = 0.2137n
.param near_period = 0.4321n
.param tau_period  = 0.1033n
.param vcross      = {0.30 + 8*(vin - 0.4375)}
.param tcross      = {shift + 225n + (vcross - 0.25)/(rate*1e6)}
.param tlead       = {0.02/(rate*1e6)}
.param nearon      = {min(1, max(0, (tcross - topen)*1e9))}
.param tback       = {shift + 225n + (vstop - 0.25)/(rate*1e6) + thold}
vopen    open     0 pwl(0 0 {topen-0.4n} 0 {topen-0.3n} 1 {topen+4n} 1 {topen+4.1n} 0)
vnear    near     0 pwl(0 0 {tcross-tlead-0.1n} 0 {tcross-tlead} {nearon} {tcross+tlead+8n} {nearon}
+                   {tcross+tlead+8.1n} 0)
vback    back     0 pwl(0 0 {tback-0.4n} 0 {tback-0.3n} {frate/2.4} {tback+12n} {frate/2.4}
+                   {tback+12.1n} 0)
vtauw    tauw     0 pwl(0 0 109.8n 0 109.9n {200*step} 113n {200*step} 113.1n 0)
bsin     sine     0 v = v(open) * (3 + sin(6.2832 * time / ({open_period*dts})))
+                   + (v(near) + v(back)) * (3 + sin(6.2832 * time / ({near_period*dts})))
+                   + v(tauw) * (3 + sin(6.2832 * time / ({tau_period*dts})))
csin     sine     0 1p
bcos     cosine   0 v = v(open) * (3 + cos(6.2832 * time / ({open_period*dts})))
+                   + (v(near) + v(back)) * (3 + cos(6.2832 * time / ({near_period*dts})))
+                   + v(tauw) * (3 + cos(6.2832 * time / ({tau_period*dts})))
ccos     cosine   0 1p

* ---------------------------------------------------------------------------
* Auto-zero loops, each broken at an amplifier input
* ---------------------------------------------------------------------------
* More copies of the detector's parts, held in the auto-zero phase (az high,
* azb low), so the real switches close the loops: S1 ties out1 to in1, S2
* outn to in2, SA xa to ga. Each loop is broken between its switch side and
* the gates it drives, with Middlebrook's voltage and current injection; the
* 0 V source keeps the DC point and the switch's impedance stays in the loop.
* Loop 1 (xlp): C_AZ on vx, and vx loaded as in that phase (the array on
* plates that track VIN, the top-plate switch closed to a vcm_s stand-in,
* vout on its hold level); vtopl at 0 opens the top-plate switch, as in the
* last 1.5 ns of the phase. Loop 2 (xlp2) and loop A (xlp3, xld) run with
* the loops before them closed. The control block sets the AC magnitudes
* and vtopl with alter, which needs no reset.
vazh   azh    0      {vdd}
xlp    vdd 0 vxl in1l g1l in2l in2l outl azh 0 vbn zcd_front
vbrk   g1l    in1l   dc 0 ac 0
ibrk   0      in1l   dc 0 ac 0
xarl   vxl bl bl bl bl bl voutl 0 caparray
vbl    bls    0      {vin}
rbl    bls    bl     40
vvol   vols   0      {vrefl}
rvol   vols   voutl  100
vcml   vcmls  0      {vcm}
rcml   vcmls  vcmsl  2k
ccml   vcmsl  0      5p
vtopl  topl   0      {vdd}
xswl   vxl topl vcmsl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwvxl  vxl    0      20f
xldl   vdd 0 outl gal gal xal azh 0 vbn zcd_dec
xlp2   vdd 0 vxm in1m in1m in2m g2m outm azh 0 vbn zcd_front
vbrk2  g2m    in2m   dc 0 ac 0
ibrk2  0      in2m   dc 0 ac 0
vvxm   vxms   0      {vcm}
rvxm   vxms   vxm    3k
cvxm   vxm    0      1.2p
xldm   vdd 0 outm gam gam xam azh 0 vbn zcd_dec
xlp3   vdd 0 vxn in1n in1n in2n in2n outn3 azh 0 vbn zcd_front
vvxn   vxns   0      {vcm}
rvxn   vxns   vxn    3k
cvxn   vxn    0      1.2p
xld    vdd 0 outn3 gan gin xan azh 0 vbn zcd_dec
vbrk3  gin    gan    dc 0 ac 0
ibrk3  0      gan    dc 0 ac 0

.control
set num_threads=1

* Step scale
op
let dtsv = v(ndts)
let tmaxv = 1n*dtsv
set tmax = "$&tmaxv"
let vddv = v(vdd)
set vddval = "$&vddv"

* ---------------------------------------------------------------------------
* Auto-zero loop: stage gain, loop gain, phase margin
* ---------------------------------------------------------------------------

* Stage gains at DC, from the closed loops: g = out + vbrk, in = out
dc vbrk -2m 2m 1m
let az_stage_gain_dc = -(v(xlp.out1)[4] - v(xlp.out1)[0])/(v(g1l)[4] - v(g1l)[0])
print az_stage_gain_dc
dc vbrk2 -2m 2m 1m
let az_stage2_gain_dc = -(v(outm)[4] - v(outm)[0])/(v(g2m)[4] - v(g2m)[0])
print az_stage2_gain_dc
dc vbrk3 -0.2m 0.2m 0.1m
let az_stagea_gain_dc = -(v(xan)[4] - v(xan)[0])/(v(gin)[4] - v(gin)[0])
print az_stagea_gain_dc

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(in)/v(g) with the
* voltage injected, Ti = (current into in's side)/(current into the gates)
* with the current injected. Cases: loop 1 with the top-plate switch closed
* (0) and open (1), loop 2 (2), loop A (3). az_phase_margin_deg is the
* smallest of the four.
set pmlist = ( 0 1 2 3 )
set pmmin = 1000
let vtopdcv = @vtopl[dc]
set vtopdc = "$&vtopdcv"
foreach lc $pmlist
  if $lc = 1
    alter @vtopl[dc] = 0
  end
  if $lc < 2
    alter @vbrk[acmag] = 1
  end
  if $lc = 2
    alter @vbrk2[acmag] = 1
  end
  if $lc = 3
    alter @vbrk3[acmag] = 1
  end
  ac dec 40 1k 50g
  if $lc < 2
    let tv = -v(in1l)/v(g1l)
  end
  if $lc = 2
    let tv = -v(in2m)/v(g2m)
  end
  if $lc = 3
    let tv = -v(gan)/v(gin)
  end
  set acv_plot = $curplot
  alter @vbrk[acmag] = 0
  alter @vbrk2[acmag] = 0
  alter @vbrk3[acmag] = 0
  if $lc < 2
    alter @ibrk[acmag] = 1
  end
  if $lc = 2
    alter @ibrk2[acmag] = 1
  end
  if $lc = 3
    alter @ibrk3[acmag] = 1
  end
  ac dec 40 1k 50g
  if $lc < 2
    let ifw = -i(vbrk)
  end
  if $lc = 2
    let ifw = -i(vbrk2)
  end
  if $lc = 3
    let ifw = -i(vbrk3)
  end
  let ti = (1 - ifw)/ifw
  let tv2 = {$acv_plot}.tv
  let tl = (tv2*ti - 1)/(tv2 + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let lgain = -1
  meas ac lgain find tmag at=10k
  let fug = -1
  meas ac fug when tmag=1 fall=1
  if fug > 0
    let phu = 0
    meas ac phu find tph at=fug
    let pm = 180 + phu
    let ugf = fug/1e6
    if $lc = 0
      let az_loop_gain_lf = lgain
      let az_phase_margin_closed_deg = pm
      let az_ugf_mhz = ugf
      print az_loop_gain_lf
      print az_phase_margin_closed_deg
      print az_ugf_mhz
    end
    if $lc = 1
      let az_phase_margin_open_deg = pm
      let az_ugf_open_mhz = ugf
      print az_phase_margin_open_deg
      print az_ugf_open_mhz
    end
    if $lc = 2
      let az2_loop_gain_lf = lgain
      let az2_phase_margin_deg = pm
      let az2_ugf_mhz = ugf
      print az2_loop_gain_lf
      print az2_phase_margin_deg
      print az2_ugf_mhz
    end
    if $lc = 3
      let aza_loop_gain_lf = lgain
      let aza_phase_margin_deg = pm
      let aza_ugf_mhz = ugf
      print aza_loop_gain_lf
      print aza_phase_margin_deg
      print aza_ugf_mhz
    end
    if pm < $pmmin
      set pmmin = "$&pm"
    end
  else
    set pmmin = -1000
  end
  alter @ibrk[acmag] = 0
  alter @ibrk2[acmag] = 0
  alter @ibrk3[acmag] = 0
  alter @vtopl[dc] = $vtopdc
end
if $pmmin > -1000
  let az_phase_margin_deg = $pmmin
  print az_phase_margin_deg
end

save v(vx) v(det) v(xdut.in1) v(xdut.outn) v(xdut.xa) i(vmeas)

* ---------------------------------------------------------------------------
* Auto-zero settling against a long auto-zero
* ---------------------------------------------------------------------------
* The 100 ns auto-zero is read from the first 25 mV/ns run below, which is
* the same circuit up to 101.5 ns.

alterparam topen = 600n
reset
tran $tmax 603n 0 $tmax
let inlong = -100
meas tran inlong find v(xdut.in1) at=601.5n
set azlong = $&inlong
alterparam topen = 100n

* ---------------------------------------------------------------------------
* Delay at 25 mV/ns, mid-range and lowest residue
* ---------------------------------------------------------------------------

* The lowest residue crosses at vout = 0.30 V, after a 2 ns run-up
alterparam rate = 25
reset
tran $tmax 300n 0 $tmax
let vxzero = -100
let tcross = -1
let tdet = -1
let inmin = -100
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=226n
meas tran tdet when v(det)=0.9 rise=1 from=210n
meas tran inmin min v(xdut.in1) from=100n to=300n
let inshort = -100
meas tran inshort find v(xdut.in1) at=101.5n
if $azlong > -100 & inshort > -100
  let autozero_settle_mv = 1000*abs(inshort - $azlong)
  print autozero_settle_mv
end
set fastdelay = -1000
if vxzero > -100 & tcross > 0 & tdet > 0
  let delay_ns = 1e9*(tdet - tcross)
  set fastdelay = $&delay_ns
  print delay_ns
end
if inmin > -100
  let input_min_mv = 1000*inmin
  print input_min_mv
end

alterparam vin = 0.4375
reset
tran $tmax 260n 0 $tmax
let vxzero = -100
let tcross = -1
let tdet = -1
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=225.2n
meas tran tdet when v(det)=0.9 rise=1 from=210n
if $fastdelay > -1000 & vxzero > -100 & tcross > 0 & tdet > 0
  let delay_low = 1e9*(tdet - tcross)
  let runup_shortfall_ps = abs(1000*($fastdelay - delay_low))
  print runup_shortfall_ps
end
alterparam vin = 0.5

* ---------------------------------------------------------------------------
* Small-signal step after auto-zero
* ---------------------------------------------------------------------------

* A 5 mV step on the dummy plate at 110 ns moves vx by about 0.27 mV and
* keeps both gain stages linear. Trials and ramp are moved past the end.
* tau_ns is the 63 % time of stage 2's output, which drives the decision
* stage through C_O.
alterparam shift = 1u
alterparam step = 0.005
reset
tran $tmax 120n 0 $tmax
let before = -100
let after = -100
let tmark = -1
meas tran before find v(xdut.outn) at=109.9n
meas tran after find v(xdut.outn) at=119n
if before > -100 & after > -100
  let mark = before + 0.632*(after - before)
  meas tran tmark when v(xdut.outn)=mark cross=1 from=110n
  if tmark > 0
    let tau_ns = 1e9*(tmark - 110.005n)
    print tau_ns
  end
end
alterparam step = 0
alterparam shift = 0

* ---------------------------------------------------------------------------
* Delay at 4.5 mV/ns, mid-range and lowest residue
* ---------------------------------------------------------------------------

alterparam rate = 4.5
reset
tran $tmax 370n 0 $tmax
let vxzero = -100
let tcross = -1
let tdet = -1
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=226n
meas tran tdet when v(det)=0.9 rise=1 from=210n
set slowdelay = -1000
if vxzero > -100 & tcross > 0 & tdet > 0
  let delay_slow_ns = 1e9*(tdet - tcross)
  set slowdelay = $&delay_slow_ns
  print delay_slow_ns
end

alterparam vin = 0.4375
reset
tran $tmax 260n 0 $tmax
let vxzero = -100
let tcross = -1
let tdet = -1
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=225.2n
meas tran tdet when v(det)=0.9 rise=1 from=210n
if $slowdelay > -1000 & vxzero > -100 & tcross > 0 & tdet > 0
  let delay_slow_low = 1e9*(tdet - tcross)
  let runup_shortfall_slow_ps = abs(1000*($slowdelay - delay_slow_low))
  print runup_shortfall_slow_ps
end
alterparam vin = 0.5

* ---------------------------------------------------------------------------
* Supply current and trip point at 12 mV/ns
* ---------------------------------------------------------------------------

alterparam rate = 12
reset
tran $tmax 500n 0 $tmax
let ivdd = -1
let vxzero = -100
let tdet = -1
meas tran ivdd avg i(vmeas) from=0 to=500n
meas tran vxzero find v(vx) at=101.5n
meas tran tdet when v(det)=0.9 rise=1 from=210n
if ivdd > -1
  let zcd_ua = 1e6*ivdd
  print zcd_ua
end
set trip = -1000
if vxzero > -100 & tdet > 0
  let vxtrip = -100
  meas tran vxtrip find v(vx) at=$&tdet
  if vxtrip > -100
    let tripmv = 1000*(vxtrip - vxzero)
    set trip = $&tripmv
  end
end

* ---------------------------------------------------------------------------
* Trip point after a 50 mV supply step during auto-zero
* ---------------------------------------------------------------------------

alterparam supstep = 0.05
reset
tran $tmax 300n 0 $tmax
let vxzero = -100
let tdet = -1
meas tran vxzero find v(vx) at=101.5n
meas tran tdet when v(det)=0.9 rise=1 from=210n
if $trip > -1000 & vxzero > -100 & tdet > 0
  let vxtrip = -100
  meas tran vxtrip find v(vx) at=$&tdet
  if vxtrip > -100
    let vdd_step_mv = abs(1000*(vxtrip - vxzero) - $trip)
    print vdd_step_mv
  end
end
alterparam supstep = 0

* ---------------------------------------------------------------------------
* Hold after the coarse stop, then the fine falling edge
* ---------------------------------------------------------------------------
* vx ramps up at the coarse rate (vout 12 mV/ns) from 4 mV (short run-up)
* or 104 mV (long run-up) below its level at the start of the ramp. A first
* run finds where vx is 0.5 mV above its level, and the rising trip (vx at
* det's rise, less the level). The second run stops the ramp there, holds
* vout for 100 ns, then ramps vout down at 2.4 mV/ns, so that vx falls at
* about 0.25 mV/ns. det must reach 0.9 VDD and stay above it to the end of
* the hold (fine_hold_ok; fine_hold_det_min_frac is its lowest level over
* VDD from 5 ns after it got there), then fall when vx comes back down. The falling trip is vx at det's
* fall less the level vx had at 101.5 ns; the fall delay is from vx
* crossing that level on the way down. fine_runup_mv and
* fine_delay_runup_mv are the long-minus-short differences referred to vout.

set holdok = 1
set holdmin = 10
set finevin = ( 0.43606 0.55606 )
set nfine = 0
foreach vf $finevin
  alterparam vin = $vf
  alterparam rate = 12
  alterparam vstop = 1.33
  alterparam thold = 1u
  alterparam frate = 0
  reset
  tran $tmax 340n 0 $tmax
  let vxzero = -100
  let vxstart = -100
  let t05 = -1
  let trise = -1
  meas tran vxzero find v(vx) at=101.5n
  meas tran vxstart find v(vx) at=224.9n
  let lev05 = vxzero + 0.5m
  meas tran t05 when v(vx)=lev05 rise=1 from=225.2n
  meas tran trise when v(det)=0.9 rise=1 from=226n
  set passone = 0
  if t05 > 0 & trise > 0
    set passone = 1
    let vxr = 0
    meas tran vxr find v(vx) at=$&trise
    let rtrip = 1000*(vxr - vxzero)
    set risetrip = "$&rtrip"
    let smv = 1000*(vxstart - vxzero)
    set startmv = "$&smv"
    let vs = 0.25 + 12e6*(t05 - 225n)
    set vsv = "$&vs"
    let tend = t05 + 160n
    set tendv = "$&tend"
    let thend = t05 + 100n
    set thendv = "$&thend"
  end
  if $passone = 0
    set holdok = 0
  else
    alterparam vstop = $vsv
    alterparam thold = 100n
    alterparam frate = 2.4
    reset
    tran $tmax $tendv 0 $tmax
    let vxzero = -100
    let trise = -1
    meas tran vxzero find v(vx) at=101.5n
    meas tran trise when v(det)=0.9 rise=1 from=226n
    let thend = $thendv
    let hvx = -100
    meas tran hvx find v(vx) at=$thendv
    * det must reach 0.9 VDD at least 20 ns before the hold ends and not fall
    * back through it before the fine ramp
    let vhi = 0.9*$vddval
    let thi = -1
    meas tran thi when v(det)=vhi rise=1 from=226n
    let hmin = -1
    if thi > 0 & thi < thend - 20n
      let tdrop = -1
      meas tran tdrop when v(det)=vhi fall=1 from=$&thi to=$thendv
      if tdrop > 0
        set holdok = 0
      end
      let thst = thi + 5n
      meas tran hmin min v(det) from=$&thst to=$thendv
    else
      set holdok = 0
    end
    let hfrac = hmin/$vddval
    if hfrac < $holdmin
      set holdmin = "$&hfrac"
    end
    let tfall = -1
    let tfc = -1
    meas tran tfall when v(det)=0.9 fall=1 from=$thendv
    meas tran tfc when v(vx)=vxzero fall=1 from=$thendv
    if tfall > 0 & tfc > 0
      let vxf = 0
      meas tran vxf find v(vx) at=$&tfall
      let fall_trip_mv = 1000*(vxf - vxzero)
      let fall_delay_ns = 1e9*(tfall - tfc)
      let hold_mv = 1000*(hvx - vxzero)
      let rise_trip_mv = $risetrip
      let start_mv = $startmv
      let fall_vs_rise_mv = fall_trip_mv - rise_trip_mv
      if $nfine = 0
        let fine_start_short_mv = start_mv
        let fine_hold_short_mv = hold_mv
        let fine_rise_trip_short_mv = rise_trip_mv
        let fine_fall_trip_short_mv = fall_trip_mv
        let fine_fall_vs_rise_short_mv = fall_vs_rise_mv
        let fine_fall_delay_short_ns = fall_delay_ns
        print fine_start_short_mv
        print fine_hold_short_mv
        print fine_rise_trip_short_mv
        print fine_fall_trip_short_mv
        print fine_fall_vs_rise_short_mv
        print fine_fall_delay_short_ns
        set ftshort = "$&fall_trip_mv"
        set fdshort = "$&fall_delay_ns"
      else
        let fine_start_long_mv = start_mv
        let fine_hold_long_mv = hold_mv
        let fine_rise_trip_long_mv = rise_trip_mv
        let fine_fall_trip_long_mv = fall_trip_mv
        let fine_fall_vs_rise_long_mv = fall_vs_rise_mv
        let fine_fall_delay_long_ns = fall_delay_ns
        print fine_start_long_mv
        print fine_hold_long_mv
        print fine_rise_trip_long_mv
        print fine_fall_trip_long_mv
        print fine_fall_vs_rise_long_mv
        print fine_fall_delay_long_ns
        set ftlong = "$&fall_trip_mv"
        set fdlong = "$&fall_delay_ns"
      end
    else
      set holdok = 0
    end
  end
  let nfn = $nfine + 1
  set nfine = "$&nfn"
end
let fine_hold_ok = $holdok
let fine_hold_det_min_frac = $holdmin
print fine_hold_ok
print fine_hold_det_min_frac
if fine_hold_ok > 0
  * Differences between the run-ups, referred to vout (C_T/C2 = 9.6); the
  * delay difference at vx's fine rate of 2.4/9.6 mV/ns
  let fine_runup_mv = 9.6*abs($ftlong - $ftshort)
  let fine_delay_runup_ps = 1000*abs($fdlong - $fdshort)
  let fine_delay_runup_mv = 2.4*abs($fdlong - $fdshort)
  print fine_runup_mv
  print fine_delay_runup_ps
  print fine_delay_runup_mv
end
alterparam vin = 0.5
alterparam vstop = 1.33
alterparam thold = 1u
alterparam frate = 0
.endc
.end
