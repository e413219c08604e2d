ankercharge loop bench, breaks at the OTA outputs and the CMFB control node
.include circuits/bias.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/network.spice
.include benches/wire_loads.inc

.include benches/static_fixture.inc

.csparam supply = {vdd}

.control
set num_threads=1
optran 1 1 1 0 0 0
* A failed meas keeps whatever its vector held, so every measure is set to this marker first
* and the run is void if any of them still holds it afterwards.
let unmeasured = 1e99
let failed = 0
let pm_diff = 1000
let pm_cm = 1000
let state = 0
while state lt 2
  if state eq 0
    set phase = 2
  else
    set phase = 1
    alter vp1 dc = $&supply
    alter vp1b dc = 0
    alter vp1a dc = $&supply
    alter vp2 dc = 0
    alter vp2b dc = $&supply
    alter vp2a dc = 0
    alter vp2p dc = 0
    alter vp2pb dc = $&supply
  end
  op
  let opcheck = v(voutp) - v(voutn)
  echo "phase $phase: output $&opcheck V differential"

  * DIFFERENTIAL LOOP
  alter vdp ac = 0.5
  alter vdn ac = -0.5
  ac dec 40 1k 10g
  let tv = -(v(ovp) - v(ovn))/(v(voutp) - v(voutn))
  set voltage_plot = $curplot
  alter vdp ac = 0
  alter vdn ac = 0
  alter idp ac = 0.5
  alter idn ac = -0.5
  ac dec 40 1k 10g
  let idiff = (i(vdp) - i(vdn))/2
  let ki = idiff/(0.5 - idiff)
  alter idp ac = 0
  alter idn ac = 0
  let tvd = {$voltage_plot}.tv
  let ratio = (tvd + 1)/(ki + 1)
  let loopgain = (tvd - ratio)/(1 + ratio)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  let diff_dc_db = unmeasured
  let diff_ugf = unmeasured
  let diff_phase = unmeasured
  meas ac diff_dc_db find gain_db at=1k
  meas ac diff_ugf when gain_db=0
  meas ac diff_phase find phase_deg when gain_db=0
  if diff_dc_db eq unmeasured or diff_ugf eq unmeasured or diff_phase eq unmeasured
    echo "phase $phase: differential loop not measured"
    let failed = failed + 1
  else
    let pm = 180 + diff_phase
    echo "phase $phase: differential loop $&diff_dc_db dB, crossover $&diff_ugf Hz, margin $&pm deg"
    if pm lt pm_diff
      let pm_diff = pm
    end
  end

  * COMMON-MODE LOOP
  alter vcm ac = 1
  ac dec 40 1k 10g
  let tv = -v(ccm)/v(gcm)
  set voltage_plot = $curplot
  alter vcm ac = 0
  alter icm ac = 1
  ac dec 40 1k 10g
  let ki = i(vcm)/(1 - i(vcm))
  alter icm ac = 0
  let tvc = {$voltage_plot}.tv
  let ratio = (tvc + 1)/(ki + 1)
  let loopgain = (tvc - ratio)/(1 + ratio)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  let cm_dc_db = unmeasured
  let cm_ugf = unmeasured
  let cm_phase = unmeasured
  meas ac cm_dc_db find gain_db at=1k
  meas ac cm_ugf when gain_db=0
  meas ac cm_phase find phase_deg when gain_db=0
  if cm_dc_db eq unmeasured or cm_ugf eq unmeasured or cm_phase eq unmeasured
    echo "phase $phase: common-mode loop not measured"
    let failed = failed + 1
  else
    let pm = 180 + cm_phase
    echo "phase $phase: common-mode loop $&cm_dc_db dB, crossover $&cm_ugf Hz, margin $&pm deg"
    if pm lt pm_cm
      let pm_cm = pm
    end
  end
  let state = state + 1
end

* FIGURES
if failed gt 0
  echo "void run: $&failed loop measures failed, no margin is printed"
  quit 1
end
echo "pm_diff_deg = $&pm_diff"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
