refs testbench: filter time constants, preset tap and reference current
* ---------------------------------------------------------------------------
* refs.sp   reference block testbench
* ---------------------------------------------------------------------------

vdd  vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference pins behind 50 ohm
* ---------------------------------------------------------------------------
vvref  sref  0 {vref}
rvref  sref  vref 50
vvcm   scm   0 pwl(0 {vcm} 1600n {vcm} 1601n {vcm+0.01})
rvcm   scm   vcm 50
vvrefl srefl 0 pwl(0 {vrefl} 1800n {vrefl} 1801n {vrefl+0.01})
rvrefl srefl vrefl 50
vvrefh srefh 0 {vrefh}
rvrefh srefh vrefh 50

xdut vdd 0 vref vcm vrefl vrefh vcm_s vrefl_s vpre refs

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* vx, vr1, the stage-2 top plate and vr2 while they sample (estimate)
cload_cms vcm_s 0 2.7p

* 1 pC dump of vx into vcm_s at h0 (stand-in), 1 ns wide, at 1700 ns
idump 0 vcm_s pwl(0 0 1700n 0 1700.1n 1m 1700.9n 1m 1701n 0)

* vout stand-in: held on vrefl_s, preset from vpre, ramped, once a 500 ns frame
cvout vout 0 0.47p
xhold vout hold vrefl_s 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre  vout pre  vpre    0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhold hold 0 pulse({vdd} 0 200n 1n 1n 298n 500n)
vpre  pre  0 pulse(0 {vdd} 201n 1n 1n 23n 500n)
iramp 0 vout pulse(0 5.6u 225n 1n 1n 64n 500n)

.options reltol=1e-4
.tran 0.1n 1900n

.control
set num_threads=1
save v(vcm_s) v(vrefl_s) v(vpre) i(vvref) v(vcm) v(vrefl)
run

* vpre at DC and its preset droop in the third frame
meas tran vpre_dc find v(vpre) at=190n > /dev/null
meas tran vpre_before find v(vpre) at=1199n > /dev/null
meas tran vpre_high max v(vpre) from=1199n to=1300n > /dev/null
meas tran vpre_low min v(vpre) from=1199n to=1300n > /dev/null
meas tran vpre_end find v(vpre) at=1495n > /dev/null
if ( vpre_dc > 0 ) & ( vpre_before > 0 ) & ( vpre_high > 0 ) & ( vpre_low > 0 ) & ( vpre_end > 0 )
  let droop_up = vpre_high - vpre_before
  let droop_down = vpre_before - vpre_low
  let droop = droop_up
  if droop_down > droop_up
    let droop = droop_down
  end
  let droop_mv = 1000 * droop
  let recovery_mv = 1000 * abs(vpre_end - vpre_dc)
  echo "vpre_v = $&vpre_dc"
  echo "vpre_droop_mv = $&droop_mv"
  echo "vpre_recovery_mv = $&recovery_mv"
else
  echo "vpre measures failed"
end

* DC current out of the vref pin, averaged over a quiet 1 us
meas tran iref_avg avg i(vvref) from=400n to=1400n > /dev/null
let vref_ua = -1e6 * iref_avg
echo "vref_dc_ua = $&vref_ua"

* vcm_s 63 % time after a 10 mV pin step
meas tran cms_base find v(vcm_s) at=1599n > /dev/null
meas tran cms_final find v(vcm_s) at=1699n > /dev/null
let cms_target = cms_base + 0.632 * (cms_final - cms_base)
meas tran cms_t63 when v(vcm_s)=$&cms_target rise=1 from=1599n to=1699n > /dev/null
if ( cms_final - cms_base > 0.009 ) & ( cms_t63 > 1600n )
  let tau_cm = 1e9 * (cms_t63 - 1600.5n)
  echo "tau_vcm_ns = $&tau_cm"
else
  echo "vcm_s step measure failed"
end

* residue of a 1 pC dump on vcm_s 100 ns later
meas tran dump_base find v(vcm_s) at=1699n > /dev/null
meas tran dump_peak max v(vcm_s) from=1699n to=1710n > /dev/null
meas tran dump_late find v(vcm_s) at=1800.5n > /dev/null
if ( dump_peak - dump_base > 0.02 )
  let dump_step_mv = 1000 * (dump_peak - dump_base)
  let dump_uv = 1e6 * abs(dump_late - dump_base)
  echo "vcm_s dump step $&dump_step_mv mV"
  echo "dump_residue_uv = $&dump_uv"
else
  echo "vcm_s dump measure failed"
end

* vrefl_s 63 % time after a 10 mV pin step
meas tran rls_base find v(vrefl_s) at=1799n > /dev/null
meas tran rls_final find v(vrefl_s) at=1899n > /dev/null
let rls_target = rls_base + 0.632 * (rls_final - rls_base)
meas tran rls_t63 when v(vrefl_s)=$&rls_target rise=1 from=1799n to=1899n > /dev/null
if ( rls_final - rls_base > 0.009 ) & ( rls_t63 > 1800n )
  let tau_rl = 1e9 * (rls_t63 - 1800.5n)
  echo "tau_vrefl_ns = $&tau_rl"
else
  echo "vrefl_s step measure failed"
end
.endc
.end
