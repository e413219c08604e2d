ankercharge switch resistance bench
.include circuits/network.spice
.include benches/wire_loads.inc

* The gate lines are bench sources, so that pairs of gates can be closed together: with
* the left plate shared, three pairings give each gate's own resistance.
Vdd vdd 0 {vdd}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1a p1a 0 0
Vp2a p2a 0 0
Vp2p p2p 0 0
Vp2pb p2pb 0 {vdd}
Vp2n p2n 0 0
Vp2nb p2nb 0 {vdd}
Vrsti rsti 0 0
Vrstib rstib 0 {vdd}

Vinp vinp 0 0.9
Vinn vinn 0 0.9
Vrefp vrefp 0 0.9
Vrefn vrefn 0 0.9
Vcmi vcmi 0 0.5
Vcmo vcmo 0 0.8
Vsump sump 0 0.5
Vsumn sumn 0 0.5
Voutp voutp 0 0.8
Voutn voutn 0 0.8
Xnetwork vdd 0 vinp vinn vrefp vrefn vcmi vcmo sump sumn voutp voutn
+ p1 p1b p1a p2a p2p p2pb p2n p2nb rsti rstib ankercharge_network
* estimated wire loads of the blocks drawn in the integrator cell
Xnetworkwires 0 xnetwork.leftp xnetwork.leftn xnetwork.rightp xnetwork.rightn sump sumn voutp voutn ankercharge_network_wires

.csparam supply = {vdd}

.control
set num_threads=1
optran 1 1 1 0 0 0
let step = 1m
let input_worst = 0
let refp_at_high = 0
let refn_at_low = 0
let level = 0.6
while level lt 1.2001
  alter vinn dc = level
  alter vrefp dc = level
  alter vrefn dc = level

  * input and positive reference gates: vinp up by one step, current through vinp
  alter vp1 dc = $&supply
  alter vp1b dc = 0
  alter vp2p dc = $&supply
  alter vp2pb dc = 0
  alter vinp dc = level + step
  op
  let r_in_refp = step/abs(i(vinp))
  set r_in_refp = $&r_in_refp

  * input and negative reference gates
  alter vp2p dc = 0
  alter vp2pb dc = $&supply
  alter vp2n dc = $&supply
  alter vp2nb dc = 0
  op
  let r_in_refn = step/abs(i(vinp))
  set r_in_refn = $&r_in_refn

  * the two reference gates, vrefp up by one step
  alter vp1 dc = 0
  alter vp1b dc = $&supply
  alter vp2p dc = $&supply
  alter vp2pb dc = 0
  alter vinp dc = level
  alter vrefp dc = level + step
  op
  let r_refp_refn = step/abs(i(vrefp))
  alter vp2p dc = 0
  alter vp2pb dc = $&supply
  alter vp2n dc = 0
  alter vp2nb dc = $&supply

  * each op is a plot of its own, so the first two results come back through variables
  let r_in = ($r_in_refp + $r_in_refn - r_refp_refn)/2
  let r_refp = $r_in_refp - r_in
  let r_refn = $r_in_refn - r_in
  echo "level $&level V: input $&r_in, refp $&r_refp, refn $&r_refn ohm"
  if r_in gt input_worst
    let input_worst = r_in
  end
  if abs(level - 1.2) lt 1m
    let refp_at_high = r_refp
  end
  if abs(level - 0.6) lt 1m
    let refn_at_low = r_refn
  end
  let level = level + 0.05
end

* output reset gate at vcmo, reset closed
alter vrsti dc = $&supply
alter vrstib dc = 0
alter voutp dc = 0.801
op
let r_reset = 1m/abs(i(voutp))

let input_kohm = input_worst/1000
let ref_kohm = refp_at_high/1000
if refn_at_low gt refp_at_high
  let ref_kohm = refn_at_low/1000
end
let reset_kohm = r_reset/1000
echo "input_kohm = $&input_kohm"
echo "ref_kohm = $&ref_kohm"
echo "reset_kohm = $&reset_kohm"
.endc
.end
