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

.control
set num_threads=1
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"

* TRANSFER STATE
* Output noise of the transfer phase, integrated over 1 kHz to 10 GHz, is what the output
* holds when phase 2 ends. It includes the OTA and the reference and summing switches.
alter vrefps ac = 1
noise v(voutp, voutn) vrefps dec 20 1k 10g

let transfer_out = noise2.onoise_total

* ESTIMATE
* Referred to the input through Cs/Ci = 0.5, plus kT/C of sampling on both halves (2kT/Cs).
* ngspice has no periodic noise analysis, so this is an estimate from .noise, not a simulation
* of the sampled noise.
let boltzmann = 1.380649e-23
let sampling = 2*boltzmann*op1.v(kelvin)/cs
let input_rms = sqrt(sampling + (2*transfer_out)^2)
let input_uvrms = input_rms*1e6
let transfer_uv = 2*transfer_out*1e6
let sampling_uv = sqrt(sampling)*1e6
echo "transfer phase, input referred: $&transfer_uv uVrms; sampling kT/C: $&sampling_uv uVrms"
echo "input_uvrms = $&input_uvrms"
.endc
.end
