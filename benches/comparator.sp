comparator trip point, kick and decision time on the stage-1 DAC
* ---------------------------------------------------------------------------
* comparator.sp   stage-1 comparator in circuit
* ---------------------------------------------------------------------------

.param vin = 0.78125
.param msb = 1

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference pins and refs
* ---------------------------------------------------------------------------
vvref  sref  0 {vref}
rvref  sref  vref  50
vvcm   scm   0 {vcm}
rvcm   scm   vcm   50
vvrefl srefl 0 {vrefl}
rvrefl srefl vrefl 50
vvrefh srefh 0 {vrefh}
rvrefh srefh vrefh 50

xrefs  vdd 0 vref vcm vrefl vrefh vcm_s vrefl_s vpre refs

* ---------------------------------------------------------------------------
* Bias and vout hold
* ---------------------------------------------------------------------------
* The real resamp makes vbp from VREFH. Its hold switch keeps vout on
* vrefl_s, and with run low the ramp current goes to its dump.
xamp   vdd 0 vrefh vout vrefl_s vpre 0 vdd 0 0 vbn vbp resamp

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------
vvin   svin  0 {vin}
rvin   svin  vin 500

xdac   vdd 0 vin vref vcm vcm_s vx vr1 p8 p4 p2 p1 pd top trk en b3 b2 0 0 half sar1_dac
xarray vx p8 p4 p2 p1 pd vout caparray

* Detector input on vx (estimate)
cdet   vx 0 20f

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* Track from the operating point, top plate opens at 5 ns, input gates at
* 7 ns, B1 trial on en at 9 ns, B2 trial at 34 ns. msb is the B1 bit kept
* for the B2 trial.
vtop   top  0 pwl(0 {vdd} 5n {vdd} 6n 0)
vtrk   trk  0 pwl(0 {vdd} 7n {vdd} 8n 0)
ven    en   0 pwl(0 0 9n 0 10n {vdd})
vb3    b3   0 pwl(0 {vdd} 34n {vdd} 35n {msb*vdd})
vb2    b2   0 pwl(0 0 34n 0 35n {vdd})
vhalf  half 0 {vdd}

* Strobes 10.5 ns after each trial edge, 5 ns long, through a kit buffer
vstbd  stbd 0 pwl(0 0 19.5n 0 20.5n {vdd} 24.5n {vdd} 25.5n 0 44.5n 0 45.5n {vdd} 49.5n {vdd} 50.5n 0)
xstbb  stbd 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2
cwstb  stb  0 10f

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
vicmp  vdd vddcmp 0
xdut   vddcmp 0 vbp vr1 vx stb out comparator
cout   out 0 5f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.options reltol=1e-4

.control
set num_threads=1
save v(vx) v(vr1) v(stb) v(out) v(vdd) i(vicmp)

* ---------------------------------------------------------------------------
* Trip point by bisection
* ---------------------------------------------------------------------------
* Case 0 keeps B1 (B2 level 0.78125 V, vx steps up into the trial), case 1
* drops it (0.28125 V, vx steps down). out = 1 means vin is above the trip.
let level = vector(2)
let level[0] = 0.78125
let level[1] = 0.28125
let msbcase = vector(2)
let msbcase[0] = 1
let msbcase[1] = 0
let vtrip = vector(2)
let dtrip = vector(2)
let gain = vector(2)
let found = 0
let window = 0.03
let decide = vector(2)
let kick = vector(2)
let sign = vector(2)
let sign[0] = 1
let sign[1] = -1
let settled = 0
let iquiet = 0
let icycle = 0
let vsupply = 0
let bit = 0
let mid = 0
let lo = 0
let hi = 0
let ones = 0
let zeros = 0
let k = 0
let tpre = 0
let tend = 0

let case = 0
while case < 2
  let bit = msbcase[case]
  alterparam msb = $&bit
  let lo = level[case] - window
  let hi = level[case] + window
  let ones = 0
  let zeros = 0
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    alterparam vin = $&mid
    reset
    tran 20p 55n
    meas tran keep find v(out) at=54n > /dev/null
    if keep > 0.9
      let hi = mid
      let ones = ones + 1
    else
      let lo = mid
      let zeros = zeros + 1
    end
    let k = k + 1
  end
  if (ones > 0) & (zeros > 0)
    let found = found + 1
  end

  * inputs just before the strobe, at the trip and 5 mV above it
  let mid = (lo + hi)/2
  let vtrip[case] = mid
  alterparam vin = $&mid
  reset
  tran 20p 55n
  meas tran tstb when v(stb)=0.9 rise=2 > /dev/null
  let tpre = tstb - 0.1e-9
  let diff = v(vx) - v(vr1)
  meas tran dpre find diff at=$&tpre > /dev/null
  let dtrip[case] = dpre
  let mid = mid + 0.005
  alterparam vin = $&mid
  reset
  tran 20p 55n
  meas tran tstb when v(stb)=0.9 rise=2 > /dev/null
  let tpre = tstb - 0.1e-9
  let diff = v(vx) - v(vr1)
  meas tran dpre find diff at=$&tpre > /dev/null
  let gain[case] = (dpre - dtrip[case])/0.005
  let case = case + 1
end

if found < 2
  echo "the search found no trip point in one or both directions"
  quit 1
end
if (abs(gain[0]) < 0.5) | (abs(gain[1]) < 0.5)
  echo "vin does not reach the comparator inputs"
  quit 1
end

let d0 = 1000*dtrip[0]
let d1 = 1000*dtrip[1]
echo "trip at the inputs in mV, B1 kept $&d0, B1 dropped $&d1"

* ---------------------------------------------------------------------------
* Decision time and kick, 1 mV past the trip
* ---------------------------------------------------------------------------
* Each case is driven to the decision that changes out: case 0 from 1 to
* 0, case 1 from 0 to 1.
let case = 0
while case < 2
  let bit = msbcase[case]
  alterparam msb = $&bit
  let mid = vtrip[case] + sign[case]*0.001/gain[case]
  alterparam vin = $&mid
  reset
  tran 20p 55n
  meas tran tstb when v(stb)=0.9 rise=2 > /dev/null
  let tpre = tstb - 0.1e-9
  let tend = tstb + 2e-9
  let diff = v(vx) - v(vr1)
  meas tran dpre find diff at=$&tpre > /dev/null
  meas tran dmax max diff from=$&tstb to=$&tend > /dev/null
  meas tran dmin min diff from=$&tstb to=$&tend > /dev/null
  let kick[case] = abs(dmax - dpre)
  if abs(dmin - dpre) > kick[case]
    let kick[case] = abs(dmin - dpre)
  end
  meas tran final find v(out) at=54n > /dev/null
  if case = 0
    if final < 0.9
      meas tran tdec when v(out)=0.9 fall=last from=$&tstb > /dev/null
      let decide[case] = tdec - tstb
      let settled = settled + 1
    end
  else
    if final > 0.9
      meas tran tdec when v(out)=0.9 rise=last from=$&tstb > /dev/null
      let decide[case] = tdec - tstb
      let settled = settled + 1
    end
  end

  * supply of the comparator alone, case 0
  if case = 0
    meas tran iq avg i(vicmp) from=29n to=33n > /dev/null
    meas tran ic avg i(vicmp) from=30n to=55n > /dev/null
    meas tran vs find v(vdd) at=30n > /dev/null
    let iquiet = iq
    let icycle = ic
    let vsupply = vs
  end
  let case = case + 1
end

if settled < 2
  echo "a 1 mV input past the trip point did not change out"
  quit 1
end

if abs(dtrip[0]) > abs(dtrip[1])
  let offset_mv = 1000*dtrip[0]
else
  let offset_mv = 1000*dtrip[1]
end
print offset_mv
let decide_ns = 1e9*vecmax(decide)
print decide_ns
let kick_mv = 1000*vecmax(kick)
print kick_mv
let static_ua = 1e6*iquiet
print static_ua
let power_uw = 1e6*icycle*vsupply
print power_uw
.endc
.end
