zero-crossing detector on the stage-1 array
* ---------------------------------------------------------------------------
* zcd.sp   detector auto-zero, delay and time constant
* ---------------------------------------------------------------------------

.param rate = 25
.param vin = 0.5
.param topen = 100n
.param step = 0
.param shift = 0

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Bias stand-in for resamp, 5 uA into each diode, on its own supply
* ---------------------------------------------------------------------------
vbias  vbsup 0 {vdd}
ibn    vbsup vbn 5u
xbn    vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp    vbp 0 5u
xbp    vbp vbp vbsup vbsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* Track vin, then B1..B4 trials that swing vx about 0.2 V each way, then
* k1 = 7 with the dummy to VSS at 200 ns. step moves the dummy plate after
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
xdut   vdd 0 vx det az vbn vbp zcd
cdet   det 0 5f

.control
set num_threads=1
save v(vx) v(det) v(xdut.in1) v(xdut.out2) i(vdd)

let delay_fast = 0
let delay_low = 0
let insettle = 0

* ---------------------------------------------------------------------------
* Auto-zero settling against a long auto-zero
* ---------------------------------------------------------------------------
alterparam topen = 600n
reset
tran 50p 603n
meas tran inlong find v(xdut.in1) at=601.5n
let insettle = inlong
alterparam topen = 100n
reset
tran 50p 103n
meas tran inshort find v(xdut.in1) at=101.5n
let autozero_settle_mv = 1000*abs(inshort - insettle)
print autozero_settle_mv

* ---------------------------------------------------------------------------
* Delay at 25 mV/ns, mid-range residue
* ---------------------------------------------------------------------------
alterparam rate = 25
reset
tran 20p 300n
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=226n
meas tran tdet when v(det)=0.9 rise=1 from=226n
let delay_ns = 1e9*(tdet - tcross)
let delay_fast = delay_ns
print delay_ns

* ---------------------------------------------------------------------------
* Delay at 25 mV/ns, lowest residue (vout target 0.30 V, 2 ns run-up)
* ---------------------------------------------------------------------------
alterparam vin = 0.4375
reset
tran 20p 300n
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=225.5n
meas tran tdet when v(det)=0.9 rise=1 from=225.5n
let delay_low = 1e9*(tdet - tcross)
alterparam vin = 0.5

* ---------------------------------------------------------------------------
* Small-signal step after auto-zero, 63 % time of inverter 2
* ---------------------------------------------------------------------------
* A 5 mV step on the dummy plate at 110 ns moves vx by about 0.27 mV and
* keeps both gain stages linear. Trials and ramp are moved past the end.
alterparam shift = 1u
alterparam step = 0.005
reset
tran 5p 120n
meas tran out2before find v(xdut.out2) at=109.9n
meas tran out2after find v(xdut.out2) at=119n
let out2mark = out2before + 0.632*(out2after - out2before)
meas tran tmark when v(xdut.out2)=out2mark cross=1 from=110n
let tau_ns = 1e9*(tmark - 110.005n)
print tau_ns
alterparam step = 0
alterparam shift = 0

* ---------------------------------------------------------------------------
* Delay at 4.5 mV/ns and supply current at 12 mV/ns
* ---------------------------------------------------------------------------
alterparam rate = 4.5
reset
tran 20p 400n
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=226n
meas tran tdet when v(det)=0.9 rise=1 from=226n
let delay_slow_ns = 1e9*(tdet - tcross)
print delay_slow_ns

alterparam rate = 12
reset
tran 20p 500n
meas tran ivdd avg i(vdd) from=0 to=500n
let zcd_ua = -1e6*ivdd
print zcd_ua
meas tran vxzero find v(vx) at=101.5n
meas tran tcross when v(vx)=vxzero rise=1 from=226n
meas tran tdet when v(det)=0.9 rise=1 from=226n
let delay_mid = 1e9*(tdet - tcross)

* Shortfall of the 2 ns run-up against the settled delay, both at 25 mV/ns
let runup_shortfall_ps = 1000*(delay_fast - delay_low)
print runup_shortfall_ps
.endc
.end
