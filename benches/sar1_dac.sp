sar1_dac testbench: switch on-resistance, tracking and trial settling
* ---------------------------------------------------------------------------
* sar1_dac.sp   stage-1 DAC testbench
* ---------------------------------------------------------------------------

vdd  vdds 0 {vdd}
rvdd vdds vdd 1

* ---------------------------------------------------------------------------
* Reference pins behind 50 ohm
* ---------------------------------------------------------------------------
vvref  sref  0 {vref}
rvref  sref  vref 50
vvcm   scm   0 {vcm}
rvcm   scm   vcm 50
vvrefl srefl 0 {vrefl}
rvrefl srefl vrefl 50
vvrefh srefh 0 {vrefh}
rvrefh srefh vrefh 50

xrefs vdd 0 vref vcm vrefl vrefh vcm_s vrefl_s vpre refs

* ---------------------------------------------------------------------------
* Stage 1 under test
* ---------------------------------------------------------------------------
xdac vdd 0 vin vref vcm vcm_s vx vr1 p8 p4 p2 p1 pd top trk en b3 blow blow blow half sar1_dac
xcap vx p8 p4 p2 p1 pd vout 0 caparray

* comparator and detector inputs on vx, comparator input on vr1 (estimates)
cload_vx  vx  0 50f
cload_vr1 vr1 0 25f

* vout held on vrefl_s through the resamp hold switch (stand-in)
xhold vout vdd vrefl_s 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input behind 500 ohm: 0 V, then 1 V from 200 ns
vvin svin 0 pwl(0 0 200n 0 202n 1.0)
rvin svin vin 500

* ---------------------------------------------------------------------------
* Controls (stand-in for the timing block)
* ---------------------------------------------------------------------------
* track 0 V from code 1111, sample, MSB trial on en, off, on again, then
* back to code 0000 and track 1 V
vtop  top  0 pwl(0 {vdd} 118n {vdd} 119n 0 197n 0 198n {vdd})
vtrk  trk  0 pwl(0 0 21.3n 0 22.3n {vdd} 120n {vdd} 121n 0 231.3n 0 232.3n {vdd})
ven   en   0 pwl(0 {vdd} 20n {vdd} 21n 0 122.3n 0 123.3n {vdd} 230n {vdd} 231n 0)
vb3   b3   0 pwl(0 {vdd} 21n {vdd} 22n 0 121n 0 122n {vdd} 147n {vdd} 148n 0 172n 0 173n {vdd} 199n {vdd} 200n 0)
vhalf half 0 pwl(0 {vdd} 21n {vdd} 22n 0 121n 0 122n {vdd} 199n {vdd} 200n 0)
vblow blow 0 pwl(0 {vdd} 21n {vdd} 22n 0)

* ---------------------------------------------------------------------------
* On-resistance copies, DC only
* ---------------------------------------------------------------------------
* input gate: trk on, 1 uA pulled out of p8 while vin_r is swept
vvin_r  vin_r  0 0.5
vvref_r vref_r 0 {vref}
vvcm_r  vcm_r  0 {vcm}
xron_in vdd 0 vin_r vref_r vcm_r vcm_r vx_a vr1_a p8_a p4_a p2_a p1_a pd_a 0 vdd 0 0 0 0 0 0 sar1_dac
iron_in p8_a 0 1u

* reference switch: en and b3 on, 1 uA pulled out of p8
xron_rf vdd 0 vin_r vref_r vcm_r vcm_r vx_b vr1_b p8_b p4_b p2_b p1_b pd_b 0 0 vdd vdd 0 0 0 0 sar1_dac
iron_rf p8_b 0 1u

.options reltol=1e-4

.control
set num_threads=1
save v(vin_r) v(p8_a) v(vref_r) v(p8_b)
dc vvin_r 0 1.0 0.05
let ron_in = (v(vin_r) - v(p8_a)) / 1u
let ron_rf = (v(vref_r) - v(p8_b)) / 1u
let ron_in_max = vecmax(ron_in)
let ron_in_min = vecmin(ron_in)
let ron_in_ratio = ron_in_max / ron_in_min
let ron_ref_max = vecmax(ron_rf)
echo "ron_in_max_ohm = $&ron_in_max"
echo "ron_in_ratio = $&ron_in_ratio"
echo "ron_ref_max_ohm = $&ron_ref_max"
print v(vin_r) ron_in

save v(vx) v(p8) v(p4) v(p2) v(p1) v(pd) v(svin) i(vdd) i(vvref)
tran 0.02n 330n

* tracking error 95 ns after the track edge: 0 V from code 1111
meas tran tz8 find v(p8) at=116.8n > /dev/null
meas tran tz4 find v(p4) at=116.8n > /dev/null
meas tran tz2 find v(p2) at=116.8n > /dev/null
meas tran tz1 find v(p1) at=116.8n > /dev/null
meas tran tzd find v(pd) at=116.8n > /dev/null
meas tran tzin find v(svin) at=116.8n > /dev/null

* and 1 V from code 0000
meas tran to8 find v(p8) at=326.8n > /dev/null
meas tran to4 find v(p4) at=326.8n > /dev/null
meas tran to2 find v(p2) at=326.8n > /dev/null
meas tran to1 find v(p1) at=326.8n > /dev/null
meas tran tod find v(pd) at=326.8n > /dev/null
meas tran toin find v(svin) at=326.8n > /dev/null

let ez = abs(tz8 - tzin)
if abs(tz4 - tzin) > ez
  let ez = abs(tz4 - tzin)
end
if abs(tz2 - tzin) > ez
  let ez = abs(tz2 - tzin)
end
if abs(tz1 - tzin) > ez
  let ez = abs(tz1 - tzin)
end
if abs(tzd - tzin) > ez
  let ez = abs(tzd - tzin)
end
let eo = abs(to8 - toin)
if abs(to4 - toin) > eo
  let eo = abs(to4 - toin)
end
if abs(to2 - toin) > eo
  let eo = abs(to2 - toin)
end
if abs(to1 - toin) > eo
  let eo = abs(to1 - toin)
end
if abs(tod - toin) > eo
  let eo = abs(tod - toin)
end
if ( toin > 0.99 ) & ( abs(tzin) < 0.01 )
  let track_err = 1000 * ez
  if eo > ez
    let track_err = 1000 * eo
  end
  echo "tracking error at 0 V $&ez V, at 1 V $&eo V"
  echo "track_err_mv = $&track_err"
else
  echo "input source not at 0 V and 1 V, no tracking figure"
end

* vx 5 ns after each switching edge against its value 22 ns after
meas tran sen_a find v(vx) at=127.8n > /dev/null
meas tran sen_b find v(vx) at=144.8n > /dev/null
meas tran sdn_a find v(vx) at=152.5n > /dev/null
meas tran sdn_b find v(vx) at=169.5n > /dev/null
meas tran sup_a find v(vx) at=177.5n > /dev/null
meas tran sup_b find v(vx) at=194.5n > /dev/null
meas tran vx_samp find v(vx) at=121n > /dev/null
echo "vx after sampling $&vx_samp, MSB on $&sen_b, off $&sdn_b"
let step_en = abs(sen_b - vx_samp)
let step_dn = abs(sdn_b - sen_b)
let step_up = abs(sup_b - sdn_b)
if ( step_en > 0.3 ) & ( step_dn > 0.3 ) & ( step_up > 0.3 )
  let settle = abs(sen_a - sen_b)
  if abs(sdn_a - sdn_b) > settle
    let settle = abs(sdn_a - sdn_b)
  end
  if abs(sup_a - sup_b) > settle
    let settle = abs(sup_a - sup_b)
  end
  let settle_mv = 1000 * settle
  echo "settling residue: en $&sen_a $&sen_b, off $&sdn_a $&sdn_b, on $&sup_a $&sup_b"
  echo "settle_mv = $&settle_mv"
else
  echo "MSB steps on vx missing, no settling figure"
end

* supply and reference charge over the run (not figures)
meas tran idd_avg avg i(vdd) from=1n to=329n > /dev/null
meas tran iref_avg avg i(vvref) from=1n to=329n > /dev/null
let idd_ua = -1e6 * idd_avg
let iref_ua = -1e6 * iref_avg
echo "average over the run: VDD $&idd_ua uA, VREF $&iref_ua uA"
.endc
.end
