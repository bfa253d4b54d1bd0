comparator trip point, kick and decision time on the stage-1 DAC
* ---------------------------------------------------------------------------
* comparator.sp   stage-1 comparator in circuit
* ---------------------------------------------------------------------------
* One transient a sample. The comparator sits on the real sar1_dac, refs,
* caparray and resamp (vout held on vrefl_s), so the kick and the coupling
* of vrefl_s through C2 are in every figure. Each 75 ns trial is the 55 ns
* conversion of the earlier bench (top plate opens at 5 ns, input gates at
* 7 ns, B1 trial at 9 ns, strobe 1, B2 trial at 34 ns, strobe 2), then the
* array tracks again. A bench-side register reads out after strobe 2 and
* steps vin for the next trial: a binary search of the trip point inside
* the one run, in place of one transient a trial.

.param ttr   = 75n
.param nbit  = 10
.param ntri  = {nbit+1}
.param base1 = {ntri+1}
.param win   = 0.03
.param hs    = 20p
.param tpace = {6.25*hs}
.param tstop = {(base1+ntri-1)*ttr+56n}
.csparam ttr   = {ttr}
.csparam nbit  = {nbit}
.csparam ntri  = {ntri}
.csparam base1 = {base1}
.csparam win   = {win}
.csparam hs    = {hs}
.csparam tstop = {tstop}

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
* svin is the search's input source (below), 500 ohm as before
rvin   svin  vin 500

xdac   vdd 0 vin vref vcm vcm_s vx vr1 p8 p4 p2 p1 pd top trk en b3 b2 0 0 half sar1_dac
xarray vx p8 p4 p2 p1 pd vout 0 caparray

* Detector input on vx (estimate)
cdet   vx 0 20f

* ---------------------------------------------------------------------------
* Controls, one trial every ttr
* ---------------------------------------------------------------------------
* As before from the start of a trial: tracking, top plate opens at 5 ns,
* input gates at 7 ns, B1 trial on en at 9 ns, B2 trial at 34 ns, strobes
* 10.5 ns after each trial edge. Then en falls at 55 ns, and b2, b3, top
* and trk return at 56 ns, so the array tracks the next vin for 26 ns.
* The first trial starts from the operating point, as every run did before.
vtop   top  0 pulse({vdd} 0 5n 1n 1n 50n {ttr})
vtrk   trk  0 pulse({vdd} 0 7n 1n 1n 48n {ttr})
ven    en   0 pulse(0 {vdd} 9n 1n 1n 45n {ttr})
vb2    b2   0 pulse(0 {vdd} 34n 1n 1n 21n {ttr})
vhalf  half 0 {vdd}

* Case 0 (trials 0 to ntri-1) keeps B1: b3 stays high. From trial ntri on
* B1 is dropped: b3 falls with the B2 trial of each trial.
vb3    b3   0 pulse({vdd} 0 {ntri*ttr+34n} 1n 1n 21n {ttr})

* Strobes, 5 ns long, through a kit buffer
vstb1  stbd stbm pulse(0 {vdd} 19.5n 1n 1n 4n {ttr})
vstb2  stbm 0    pulse(0 {vdd} 44.5n 1n 1n 4n {ttr})
xstbb  stbd 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2
cwstb  stb  0 10f

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
vicmp  vdd vddcmp 0
xdut   vddcmp 0 vbp vr1 vx stb out comparator
cout   out 0 5f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* ---------------------------------------------------------------------------
* Search: successive approximation of vin, bench side
* ---------------------------------------------------------------------------
* Case 0 runs trials 0 to ntri-1, case 1 trials base1 to base1+ntri-1, 23
* trials in all. Trials 0 to nbit-1 of a case are the search: trial k is
* at vin = level + sum over i < k of -/+ win/2^(i+1), down where out was 1
* (vin above the trip). The trip is read at the midpoint of the last
* bracket, 58.6 uV wide in vin, between its two trials (control section),
* as the earlier bench read it at the midpoint of its own. Trial nbit, the
* last of the case, is 1 mV past the trip at the comparator inputs, for
* the kick, the decision time and the currents. Case 0's level is
* 0.78125 V, case 1's 0.28125 V. Trial ntri, between the cases, only
* tracks and converts at 0.28125 V: the 0.5 V step of vin pulls vcm_s 4 mV
* down and leaves vx - vr1 0.5 mV off in the trial that follows it, 10 uV
* a trial later.
*
* Bit k holds out, through a buffer that leaves out unloaded, on m after
* trials k and base1+k (one xb a search trial, nbit of them): a 1 kohm
* switch into 1 pF from 55.5 to 58.5 ns. m rests at vdd/2 and returns
* there before case 1. Its weight is exactly 0 within 0.1 V of vdd/2 and
* exactly -/+1 beyond 0.4 V, so the held bits need not settle: vin steps
* 0.5 ns after the switch closes, as en falls with the input gates open,
* and through 500 ohm the array sees a real edge when trk closes at 56 ns.
.model swsh sw vt=0.5 vh=0 ron=1k roff=1e15
eob    ob  0 out 0 1
vmid   mid 0 {vdd/2}
vrst   rst 0 pwl(0 1 5n 1 6n 0 {(ntri-1)*ttr+55n} 0 {(ntri-1)*ttr+56n} 1 {(ntri-1)*ttr+58n} 1 {(ntri-1)*ttr+59n} 0)
racc   acc 0 1

.subckt sarbit ob mid rst acc t1=0 t2=0 w=0
vc     c   0 pwl(0 0 {t1} 0 {t1+1n} 1 {t1+3n} 1 {t1+4n} 0 {t2} 0 {t2+1n} 1 {t2+3n} 1 {t2+4n} 0)
sc     ob  m c   0 swsh
sr     mid m rst 0 swsh
cm     m   0 1p
bw     0 acc i = -{w}*sgn(v(m)-v(mid))*min(max((abs(v(m)-v(mid))-0.1)/0.3, 0), 1)
.ends sarbit

xb00 ob mid rst acc sarbit t1={ 0*ttr+55n} t2={(base1+ 0)*ttr+55n} w={win/2}
xb01 ob mid rst acc sarbit t1={ 1*ttr+55n} t2={(base1+ 1)*ttr+55n} w={win/4}
xb02 ob mid rst acc sarbit t1={ 2*ttr+55n} t2={(base1+ 2)*ttr+55n} w={win/8}
xb03 ob mid rst acc sarbit t1={ 3*ttr+55n} t2={(base1+ 3)*ttr+55n} w={win/16}
xb04 ob mid rst acc sarbit t1={ 4*ttr+55n} t2={(base1+ 4)*ttr+55n} w={win/32}
xb05 ob mid rst acc sarbit t1={ 5*ttr+55n} t2={(base1+ 5)*ttr+55n} w={win/64}
xb06 ob mid rst acc sarbit t1={ 6*ttr+55n} t2={(base1+ 6)*ttr+55n} w={win/128}
xb07 ob mid rst acc sarbit t1={ 7*ttr+55n} t2={(base1+ 7)*ttr+55n} w={win/256}
xb08 ob mid rst acc sarbit t1={ 8*ttr+55n} t2={(base1+ 8)*ttr+55n} w={win/512}
xb09 ob mid rst acc sarbit t1={ 9*ttr+55n} t2={(base1+ 9)*ttr+55n} w={win/1024}

* Gain from the first two trials of the case, 15 mV apart: vx - vr1 and vin
* held just before strobe 2 (the switches open at 44.7 ns).
edf    df  0 vx vr1 1
vh0    h0  0 pwl(0 0 34n 0 35n 1 44.5n 1 44.9n 0
+ {base1*ttr+34n} 0 {base1*ttr+35n} 1 {base1*ttr+44.5n} 1 {base1*ttr+44.9n} 0)
vh1    h1  0 pwl(0 0 {ttr+34n} 0 {ttr+35n} 1 {ttr+44.5n} 1 {ttr+44.9n} 0
+ {(base1+1)*ttr+34n} 0 {(base1+1)*ttr+35n} 1 {(base1+1)*ttr+44.5n} 1 {(base1+1)*ttr+44.9n} 0)
sd0    df   hd0 h0 0 swsh
sd1    df   hd1 h1 0 swsh
sv0    svin hv0 h0 0 swsh
sv1    svin hv1 h1 0 swsh
chd0   hd0 0 1p
chd1   hd1 0 1p
chv0   hv0 0 1p
chv1   hv1 0 1p

* Last trial of a case: 1 mV at the inputs past the trip, out changing from
* 1 to 0 in case 0 (dw = 1) and from 0 to 1 in case 1 (dw = -1)
vdw    dw  0 pwl(0 0 {(ntri-2)*ttr+55n} 0 {(ntri-2)*ttr+56n} 1 {(ntri-1)*ttr+55n} 1 {(ntri-1)*ttr+56n} 0
+ {(base1+ntri-2)*ttr+55n} 0 {(base1+ntri-2)*ttr+56n} -1)
bdec   dec 0 v = v(dw)*1e-3*(v(hv1)-v(hv0))*(v(hd1)-v(hd0))/((v(hd1)-v(hd0))^2 + 1e-12)

* svin = level + held bits + the 1 mV step
vlev   lev  0 pwl(0 0.78125 {(ntri-1)*ttr+56n} 0.78125 {(ntri-1)*ttr+57n} 0.28125)
eacc   la   lev acc 0 1
edec   svin la  dec 0 1

* ---------------------------------------------------------------------------
* Time step
* ---------------------------------------------------------------------------
* ngspice has no maximum step that changes with time, so pacers hold it:
* a 10 mV sinusoid on 1 pF, on in its windows, whose truncation error at
* trtol 100 keeps the step at 0.86 to 1 times tp/6.25 (measured). They are
* tied to nothing else. Every control edge is a breakpoint, where the step
* starts small; elsewhere the step follows the truncation error, up to
* 2 ns. stb crosses 0.9 V at 20.2 and 45.2 ns and the StrongARM's clock at
* 20.3 and 45.3 ns (tt); B1 resolves by 20.9 ns, strobe 2 by 46.8 ns even
* 10 uV from the trip.
*   gs, every trial: hs from 45.2 to 45.8 ns, where strobe 2 weighs its
*     inputs; a mismatch sample's trip moved 0.1 mV with 60 ps there
*   gc, every trial: 6 hs around each strobe, 20 to 21 ns and 45 to 47.2 ns
*   gb, every trial: 25 hs from 35 to 44.9 ns, as vx settles after the B2
*     edge; with 2 ns steps there the trip moved 0.09 mV at ss_hot
*   gk, the two trials past the trip: hs/2 from 45 to 45.8 ns, over the
*     kick's dip about 0.15 ns after stb rises, and hs on to 47.2 ns, over
*     out's edge
*   gm, the last trial of case 0: 5 hs from 25 to 55.5 ns, where the supply
*     current is averaged
.subckt pacer g tp=1n
bpa    pa 0 v = 0.01*v(g)*sin(2*pi*time/tp)
bpb    pb 0 v = 0.01*v(g)*cos(2*pi*time/tp)
cpa    pa 0 1p
cpb    pb 0 1p
.ends pacer

vgs    gs  0   pulse(0 1 45.1n 0.1n 0.1n 0.6n {ttr})
vgc1   gc  gc2 pulse(0 1 19.9n 0.1n 0.1n 1.0n {ttr})
vgc2   gc2 0   pulse(0 1 44.9n 0.1n 0.1n 2.2n {ttr})
vgb    gb  0   pulse(0 1 34.9n 0.1n 0.1n 9.8n {ttr})
vgk    gk  0   pwl(0 0 {(ntri-1)*ttr+44.9n} 0 {(ntri-1)*ttr+45n} 1 {(ntri-1)*ttr+45.8n} 1 {(ntri-1)*ttr+45.9n} 0
+ {(base1+ntri-1)*ttr+44.9n} 0 {(base1+ntri-1)*ttr+45n} 1 {(base1+ntri-1)*ttr+45.8n} 1 {(base1+ntri-1)*ttr+45.9n} 0)
vgd    gd  0   pwl(0 0 {(ntri-1)*ttr+45.7n} 0 {(ntri-1)*ttr+45.8n} 1 {(ntri-1)*ttr+47.2n} 1 {(ntri-1)*ttr+47.3n} 0
+ {(base1+ntri-1)*ttr+45.7n} 0 {(base1+ntri-1)*ttr+45.8n} 1 {(base1+ntri-1)*ttr+47.2n} 1 {(base1+ntri-1)*ttr+47.3n} 0)
vgm    gm  0   pwl(0 0 {(ntri-1)*ttr+24.9n} 0 {(ntri-1)*ttr+25n} 1 {(ntri-1)*ttr+55.5n} 1 {(ntri-1)*ttr+55.6n} 0)
xps    gs  pacer tp={tpace}
xpc    gc  pacer tp={6*tpace}
xpb    gb  pacer tp={25*tpace}
xpk    gk  pacer tp={tpace/2}
xpd    gd  pacer tp={tpace}
xpm    gm  pacer tp={5*tpace}

.options reltol=1e-4 trtol=100

.control
set num_threads=1
save v(vx) v(vr1) v(stb) v(out) v(vdd) i(vicmp) v(svin)
tran 20p $&tstop 0 2n

* ---------------------------------------------------------------------------
* Trip point
* ---------------------------------------------------------------------------
* Case 0 keeps B1 (B2 level 0.78125 V, vx steps up into the trial), case 1
* drops it (0.28125 V, vx steps down). out = 1 means vin is above the trip.
let diff = v(vx) - v(vr1)
let level = vector(2)
let level[0] = 0.78125
let level[1] = 0.28125
let dtrip = vector(2)
let gain = vector(2)
let bracket = vector(2)
let decide = vector(2)
let kick = vector(2)
let found = 0
let settled = 0
let iquiet = 0
let icycle = 0
let vsupply = 0

let case = 0
while case < 2
  let base = case*base1

  * The search as the register ran it, from out at 54 ns of each trial.
  * lo and hi bound the trip; the trials that set them are kept.
  let lo = level[case] - win
  let hi = level[case] + win
  let vlo = 0
  let dlo = 0
  let vhi = 0
  let dhi = 0
  let ones = 0
  let zeros = 0
  let k = 0
  while k < nbit
    let j = base + k
    let t = j*ttr + 40e-9
    meas tran tstb when v(stb)=0.9 rise=1 from=$&t > /dev/null
    let tpre = tstb - 0.1e-9
    meas tran dk find diff at=$&tpre > /dev/null
    meas tran vk find v(svin) at=$&tpre > /dev/null
    let mid = (lo + hi)/2
    if abs(vk - mid) > 1e-7
      echo "trial $&j is not at the midpoint of its search"
      quit 1
    end
    if k = 0
      let d0 = dk
      let v0 = vk
    end
    if k = 1
      let gain[case] = (dk - d0)/(vk - v0)
    end
    let t = j*ttr + 54e-9
    meas tran keep find v(out) at=$&t > /dev/null
    if keep > 0.9
      let hi = mid
      let vhi = vk
      let dhi = dk
      let ones = ones + 1
    else
      let lo = mid
      let vlo = vk
      let dlo = dk
      let zeros = zeros + 1
    end
    let k = k + 1
  end

  * inputs just before strobe 2 at the midpoint of the last bracket, read
  * linearly between the bracket's two trials, 29.3 uV from each in vin
  if (ones > 0) & (zeros > 0)
    let found = found + 1
    let dtrip[case] = dlo + (dhi - dlo)*((lo + hi)/2 - vlo)/(vhi - vlo)
    let bracket[case] = abs(dhi - dlo)
  end

  * ---------------------------------------------------------------------------
  * Decision time and kick, 1 mV past the trip
  * ---------------------------------------------------------------------------
  * Each case is driven to the decision that changes out: case 0 from 1 to
  * 0, case 1 from 0 to 1.
  let t0 = (base + nbit)*ttr
  let t = t0 + 40e-9
  meas tran tstb when v(stb)=0.9 rise=1 from=$&t > /dev/null
  let tpre = tstb - 0.1e-9
  let tend = tstb + 2e-9
  let tlast = t0 + 55e-9
  meas tran dpre find diff at=$&tpre > /dev/null
  meas tran dmax max diff from=$&tstb to=$&tend > /dev/null
  meas tran dmin min diff from=$&tstb to=$&tend > /dev/null
  let kick[case] = abs(dmax - dpre)
  if abs(dmin - dpre) > kick[case]
    let kick[case] = abs(dmin - dpre)
  end
  let past = 1000*(dpre - dtrip[case])
  echo "case $&case: $&past mV from the trip at the inputs"
  let t = t0 + 54e-9
  meas tran final find v(out) at=$&t > /dev/null
  if case = 0
    if final < 0.9
      meas tran tdec when v(out)=0.9 fall=last from=$&tstb to=$&tlast > /dev/null
      let decide[case] = tdec - tstb
      let settled = settled + 1
    end
  else
    if final > 0.9
      meas tran tdec when v(out)=0.9 rise=last from=$&tstb to=$&tlast > /dev/null
      let decide[case] = tdec - tstb
      let settled = settled + 1
    end
  end

  * supply of the comparator alone, case 0
  if case = 0
    let ta = t0 + 29e-9
    let tb = t0 + 33e-9
    meas tran iq avg i(vicmp) from=$&ta to=$&tb > /dev/null
    let ta = t0 + 30e-9
    let tb = t0 + 55e-9
    meas tran ic avg i(vicmp) from=$&ta to=$&tb > /dev/null
    meas tran vs find v(vdd) at=$&ta > /dev/null
    let iquiet = iq
    let icycle = ic
    let vsupply = vs
  end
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
if settled < 2
  echo "a 1 mV input past the trip point did not change out"
  quit 1
end

* the search's last bracket and the largest step where strobe 2 weighs
let b0 = 1e6*bracket[0]
let b1 = 1e6*bracket[1]
echo "last bracket at the inputs in uV, B1 kept $&b0, B1 dropped $&b1"
let n = length(time)
let tk = time[1,n-1]
let dt = tk - time[0,n-2]
let phs = tk - ttr*floor(tk/ttr)
let inw = (phs gt 45.25e-9) * (phs lt 45.75e-9)
let hmax = 1e12*vecmax(dt*inw)
echo "largest step from 45.2 to 45.8 ns of a trial $&hmax ps"

let d0 = 1000*dtrip[0]
let d1 = 1000*dtrip[1]
echo "trip at the inputs in mV, B1 kept $&d0, B1 dropped $&d1"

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
