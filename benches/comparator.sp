comparator trip point on the stage-1 array, bisection at the B2 level
* ---------------------------------------------------------------------------
* comparator.sp   stage-1 comparator offset in circuit
* ---------------------------------------------------------------------------

.param vin = 0.78125
.param lev8a = 1
.param lev8b = 1

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference stand-ins
* ---------------------------------------------------------------------------
* vcm_s and vrefl_s filters as the refs block will make them
vcm    vcmsrc   0 {vcm}
rcm    vcmsrc   vcms 2k
ccm    vcms     0 5p
vrl    vrlsrc   0 {vrefl}
rrl    vrlsrc   vrefls 2k
crl    vrefls   0 5p

* ---------------------------------------------------------------------------
* Stage-1 array and its neighbours
* ---------------------------------------------------------------------------
xarray vx b8 b4 b2 b1 bd vout caparray

* Bottom-plate drivers: track at vin, top plates open at 40 ns, B1 trial at
* 42 ns, B2 trial at 67 ns. lev8b is the MSB after the B1 decision.
vb8    b8s  0 pwl(0 {vin} 42n {vin} 43n {lev8a*vref} 67n {lev8a*vref} 68n {lev8b*vref})
vb4    b4s  0 pwl(0 {vin} 42n {vin} 43n 0 67n 0 68n {vref})
vb2    b2s  0 pwl(0 {vin} 42n {vin} 43n 0)
vb1    b1s  0 pwl(0 {vin} 42n {vin} 43n 0)
vbd    bds  0 pwl(0 {vin} 42n {vin} 43n {vcm})
rb8    b8s  b8 200
rb4    b4s  b4 200
rb2    b2s  b2 200
rb1    b1s  b1 200
rbd    bds  bd 200

* Hold switch of the residue amplifier, closed through the SAR
rhold  vout vrefls 1k

* Matched reference node for inp
xcref  vr1  0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* Top-plate switches, opened together at 40 ns
vtopd  topd 0 pwl(0 {vdd} 40n {vdd} 41n 0)
xtopb  topd 0 0 vdd vdd top sky130_fd_sc_hd__buf_2
xswx   vx   top vcms 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswr   vr1  top vcms 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Strobes 10 ns after each trial edge, 5 ns long
vstbd  stbd 0 pwl(0 0 52n 0 53n {vdd} 57n {vdd} 58n 0 77n 0 78n {vdd} 82n {vdd} 83n 0)
xstbb  stbd 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut   vdd 0 vr1 vx stb out comparator
cload  out 0 5f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(vx) v(vr1) v(stb) v(out)

* ---------------------------------------------------------------------------
* Bisection, B2 trial from below (B1 kept) and from above (B1 dropped)
* ---------------------------------------------------------------------------
let trip = vector(2)
let level = vector(2)
let level[0] = 0.78125
let level[1] = 0.28125
let msb = vector(2)
let msb[0] = 1
let msb[1] = 0
let found = 0
let ones = 0
let zeros = 0
let difflow = 0
let diffhigh = 0
let gain = 0
let case = 0
while case < 2
  let lo = level[case] - 0.02
  let hi = level[case] + 0.02
  let lev = msb[case]
  alterparam lev8b = $&lev
  let ones = 0
  let zeros = 0
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    alterparam vin = $&mid
    reset
    tran 20p 86n
    meas tran keepbit find v(out) at=85n
    if keepbit > 0.9
      let hi = mid
      let ones = ones + 1
    else
      let lo = mid
      let zeros = zeros + 1
    end
    let k = k + 1
  end

  * trip point at the inputs, taken at the strobe edge
  let mid = (lo + hi)/2
  alterparam vin = $&mid
  reset
  tran 20p 86n
  meas tran tstrobe when v(stb)=0.9 rise=2
  meas tran vxstrobe find v(vx) at=tstrobe
  meas tran vrstrobe find v(vr1) at=tstrobe
  let trip[case] = vxstrobe - vrstrobe

  * a search that never changed its decision has no trip point
  if ones > 0
    if zeros > 0
      let found = found + 1
    end
  end
  let case = case + 1
end

if found = 2
  if abs(trip[0]) > abs(trip[1])
    let offset_mv = 1000*trip[0]
  else
    let offset_mv = 1000*trip[1]
  end
  print offset_mv
end

* ---------------------------------------------------------------------------
* Decision time, 1 mV below the trip from below
* ---------------------------------------------------------------------------
if found < 2
  echo no trip point in the search window
  quit 1
end

alterparam lev8b = 1
let mid = level[0] - 0.02
alterparam vin = $&mid
reset
tran 20p 86n
meas tran vxlow find v(vx) at=76n
meas tran vrlow find v(vr1) at=76n
let difflow = vxlow - vrlow
let mid = level[0] + 0.02
alterparam vin = $&mid
reset
tran 20p 86n
meas tran vxhigh find v(vx) at=76n
meas tran vrhigh find v(vr1) at=76n
let diffhigh = vxhigh - vrhigh
let gain = (diffhigh - difflow)/0.04
let mid = level[0] - 0.02 + (trip[0] - difflow + 0.001)/gain
alterparam vin = $&mid
reset
tran 20p 86n
meas tran tstb2 when v(stb)=0.9 rise=2
meas tran tdec when v(out)=0.9 fall=1 from=77n
let decide_ns = 1e9*(tdec - tstb2)
print decide_ns
.endc
.end
