zero-crossing detector on the stage-1 array
* ---------------------------------------------------------------------------
* zcd.sp   detector auto-zero, delay, run-up and supply step
* ---------------------------------------------------------------------------

.param rate    = 25
.param vin     = 0.5
.param topen   = 100n
.param step    = 0
.param shift   = 0
.param supstep = 0
.param tstep   = 90n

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

* ---------------------------------------------------------------------------
* vcm_s stand-in and top-plate switch
* ---------------------------------------------------------------------------

vcm    vcmsrc 0 {vcm}
rcm    vcmsrc vcms 2k
ccm    vcms   0 5p
vtopd  topd 0 pwl(0 0 3n 0 4n {vdd} {topen} {vdd} {topen+1n} 0)
xtopb  topd 0 0 vdd vdd top sky130_fd_sc_hd__buf_2
xswx   vx top vcms 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Auto-zero from 3 ns to 1.5 ns after the top plate opens
vazd   azd 0 pwl(0 0 3n 0 4n {vdd} {topen+1.5n} {vdd} {topen+2.5n} 0)
xazb   azd 0 0 vdd vdd az sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Stage-1 array
* ---------------------------------------------------------------------------

* Track vin, B1..B4 trials that swing vx about 0.2 V each way, then k1 = 7
* with the dummy to VSS at 200 ns. step moves the dummy plate after the
* auto-zero for the small-signal test.
xarray vx b8 b4 b2 b1 bd vout caparray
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

* vout held at vrefl, preset to 0.25 V at 200 ns, ramp from 225 ns
vramp  vramps 0 pwl(0 {vrefl} {shift+200n} {vrefl} {shift+201n} 0.25 {shift+225n} 0.25 {shift+225n+1.08n/(rate*1e-3)} 1.33)
rramp  vramps vout 100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xdut   vddz 0 vx det az vbn vbp zcd

.control
set num_threads=1
save v(vx) v(det) v(xdut.in1) v(xdut.out2) i(vmeas)

* ---------------------------------------------------------------------------
* Auto-zero settling against a long auto-zero
* ---------------------------------------------------------------------------

alterparam topen = 600n
reset
tran 50p 603n
let inlong = -100
meas tran inlong find v(xdut.in1) at=601.5n
set azlong = $&inlong
alterparam topen = 100n
reset
tran 50p 103n
let inshort = -100
meas tran inshort find v(xdut.in1) at=101.5n
if $azlong > -100 & inshort > -100
  let autozero_settle_mv = 1000*abs(inshort - $azlong)
  print autozero_settle_mv
end

* ---------------------------------------------------------------------------
* Delay at 25 mV/ns, mid-range and lowest residue
* ---------------------------------------------------------------------------

* The lowest residue crosses at vout = 0.30 V, after a 2 ns run-up
alterparam rate = 25
reset
tran 20p 300n
let vxzero = -100
let tcross = -1
let tdet = -1
let inmin = -100
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=226n
meas tran tdet when v(det)=0.9 rise=1 from=210n
meas tran inmin min v(xdut.in1) from=100n to=300n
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
tran 20p 300n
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
* tau_ns is the 63 % time of inverter 2.
alterparam shift = 1u
alterparam step = 0.005
reset
tran 5p 120n
let before = -100
let after = -100
let tmark = -1
meas tran before find v(xdut.out2) at=109.9n
meas tran after find v(xdut.out2) at=119n
if before > -100 & after > -100
  let mark = before + 0.632*(after - before)
  meas tran tmark when v(xdut.out2)=mark cross=1 from=110n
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
tran 20p 400n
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
tran 20p 400n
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
tran 20p 500n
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
tran 20p 500n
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
.endc
.end
