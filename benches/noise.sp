ankercharge noise bench
.include circuits/bias.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/network.spice
.include benches/wire_loads.inc

.include benches/static_fixture.inc

.csparam supply = {vdd}
.options itl1=500
* bench-only node that reads the simulation temperature in kelvin
Bkelvin kelvin 0 v='temper + 273.15'
* the sampling capacitor at this corner, two 0.5 pF units
.csparam cs = {2*sw_cap_mim_ca*(15.66+sw_cap_mim_dw*1e6)*(15.66+sw_cap_mim_dw*1e6)}

* VOLTAGE ACROSS CS
Ecsp csp 0 xnetwork.leftp xnetwork.rightp 1
Ecsn csn 0 xnetwork.leftn xnetwork.rightn 1

* KNOWN ANSWER
* 100 ohm on 1 pF puts the pole at 1.6 GHz, faster than any switch on Cs, so the check also
* shows that the band reaches far enough.
Vknown knownin 0 dc 0 ac 1
Rknown knownin known 100
Cknown known 0 1p

.control
set num_threads=1
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
set kelvin = "$&op1.v(kelvin)"

* The band starts above the corner of the operating-point holders (1e9 H on about 3 pF).
set fstart = 1k
set fstop = 100g

* ngspice 45 adds tnom to a resistor's own temp= in its noise (temp=85 reads as 112 C), so the
* known-answer resistor is raised to 85 C through dtemp instead.
let rise = 85 + 273.15 - op1.v(kelvin)
alter rknown dtemp = $&rise

* Each noise analysis makes two plots and its total is read from the second by name, so a
* failed analysis stops the run instead of handing on the total of the one before.

* KNOWN ANSWER
noise v(known) vknown dec 20 $fstart $fstop
set known_total = "$&noise2.onoise_total"

* TRANSFER STATE
alter vrefps ac = 1
noise v(csp, csn) vrefps dec 20 $fstart $fstop
set phase2_total = "$&noise4.onoise_total"
alter vrefps ac = 0

* SAMPLING STATE
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp1a dc = $&supply
alter vp2 dc = 0
alter vp2b dc = $&supply
alter vp2a dc = 0
alter vp2p dc = 0
alter vp2pb dc = $&supply
alter vinps ac = 1
noise v(csp, csn) vinps dec 20 $fstart $fstop
set phase1_total = "$&noise6.onoise_total"

* ESTIMATE
* .noise reads under kT/C through the kit's switches, so the sampling part is never taken
* below 2kT/Cs at this corner's Cs. The two parts add in power.
let boltzmann = 1.380649e-23
let known_expected = sqrt(boltzmann*(85 + 273.15)/1p)
let known_error = 100*abs($known_total/known_expected - 1)
let phase2 = $phase2_total
let phase1 = $phase1_total
let phase1_floor = sqrt(2*boltzmann*$kelvin/cs)
let phase1_used = phase1
if phase1_floor gt phase1
  let phase1_used = phase1_floor
end
let input_uvrms = 1e6*sqrt(phase2^2 + phase1_used^2)
let phase2_uvrms = 1e6*phase2
let phase1_uvrms = 1e6*phase1
let floor_uvrms = 1e6*phase1_floor
echo "estimate from .noise (no periodic noise analysis), differential voltage across Cs per sample"
echo "phase2_uvrms = $&phase2_uvrms"
echo "phase1_uvrms = $&phase1_uvrms"
echo "phase1_floor_uvrms = $&floor_uvrms"
echo "kt_c_error_pct = $&known_error"
if known_error lt 2
  echo "input_uvrms = $&input_uvrms"
else
  echo "known answer off by more than 2 %, so input_uvrms is withheld"
end
.endc
.end
