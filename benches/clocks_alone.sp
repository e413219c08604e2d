ankercharge clocks alone with the gate loads of its lines
.include circuits/clocks.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 200n
.param reset_cycles = 2
.param hold_cycles = 4
.param setup_cycles = 4
.param cycles = {reset_cycles + hold_cycles + setup_cycles}
.param edge = 1n
.param d_hold = 0.5n      $ rst, and d up to the setup cycles, change this long after clk rises
.param d_setup = 2.9n     $ d in the setup cycles changes this long before clk falls
.csparam period = {period}
.csparam reset_cycles = {reset_cycles}
.csparam hold_cycles = {hold_cycles}
.csparam cycles = {cycles}

* SUPPLIES
vdd vdd 0 {vdd}
vclocks vdd vdd_clocks 0     $ ammeter for the clocks block alone

* STIMULUS
* The sources carry the complement, since each one reaches the block through a kit inverter.
* d toggles every cycle, first just after clk rises (hold) and from the setup cycles on just
* before clk falls (setup). The two trains agree at the clk rise where d_in changes over.
* d_setup is a little under the datasheet's 3 ns, because the two kit inverters differ in delay
* and the bench requires at most 3 ns at the pins.
vclk clk_in 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vd_hold d_hold_in 0 pulse(0 {vdd} {period+d_hold} {edge} {edge} {period-edge} {2*period})
vd_setup d_setup_in 0 pulse(0 {vdd} {1.5*period-d_setup} {edge} {edge} {period-edge} {2*period})
bd d_in 0 v = time < {(reset_cycles + hold_cycles)*period} ? v(d_hold_in) : v(d_setup_in)
vrst rst_in 0 pulse(0 {vdd} {reset_cycles*period+d_hold} {edge} {edge} {2*cycles*period} {4*cycles*period})
xclk_drive clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xd_drive d_in 0 0 vdd vdd d sky130_fd_sc_hd__inv_2
xrst_drive rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* CLOCKS
xclocks vdd_clocks 0 clk d rst p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib ankercharge_clocks

* START STATE
* The op is seeded with phase 1 on and reset asserted, because at ss_hot it otherwise
* converges only after gmin stepping.
.nodeset v(p1)={vdd} v(p1a)={vdd} v(p1b)=0 v(p2)=0 v(p2a)=0 v(p2b)={vdd} v(p2p)=0 v(p2pb)={vdd} v(p2n)=0 v(p2nb)={vdd} v(rsti)={vdd} v(rstib)=0

* GATE LOADS
* One capacitor per line for the gates it drives in circuits/network.spice and
* circuits/cmfb.spice. Each value is the charge that the line's source delivered at tt when that
* line alone was swung from off to on and back in 4 ns, with the other lines off and the analog
* nodes at the levels of benches/clocks.sp, divided by vdd (mean of the two edges).
cgate_p1 p1 0 16.5f
cgate_p1b p1b 0 30.9f
cgate_p1a p1a 0 4.0f
cgate_p2 p2 0 2.4f
cgate_p2b p2b 0 3.3f
cgate_p2a p2a 0 8.2f
cgate_p2p p2p 0 14.4f
cgate_p2pb p2pb 0 27.8f
cgate_p2n p2n 0 13.9f
cgate_p2nb p2nb 0 27.8f
cgate_rsti rsti 0 4.7f
cgate_rstib rstib 0 6.7f

* steps that follow the edges, as in the clocks bench
.options trtol=1

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(p1) v(p1b) v(p1a) v(p2) v(p2b) v(p2a) v(p2p) v(p2pb) v(p2n) v(p2nb) v(rsti) v(rstib) i(vclocks)

* OPERATING POINT
* The run starts in reset with clk high, so phase 1 must be on and phase 2 off.
* A failed op leaves these vectors empty, start_ok stays 0 and nothing is printed.
let start_ok = 0
optran 1 1 1 0 0 0
op
let supply = v(vdd)
let low = 0.1*supply
let high = 0.9*supply
let start_ok = (v(p1) gt high) and (v(p1a) gt high) and (v(p1b) lt low) and (v(p2) lt low) and (v(p2a) lt low) and (v(p2b) gt high) and (v(p2p) lt low) and (v(p2n) lt low) and (v(p2pb) gt high) and (v(p2nb) gt high) and (v(rsti) gt high) and (v(rstib) lt low)

if start_ok
  * TRANSIENT
  let stop = cycles*period + 30n
  tran 1n $&stop 0 2n

  let stop = cycles*period + 30n
  let supply = v(vdd)[0]
  let half = 0.5*supply
  let low = 0.1*supply
  let high = 0.9*supply
  let window = 30n

  * Every measure writes to /dev/null, so that only the figures read as name = value in the log.
  * A measure that fails keeps its -1 preset and is counted as missing.
  let nonoverlap_least = 1
  let nonoverlap_most = 0
  let advance_least = 1
  let edge_most = 0
  let setup_most = 0
  let bit_errors = 0
  let missing = 0

  * Falling lines are measured as the rise of their mirror image, so every edge below is a rise.
  foreach line p1 p1a p1b p2 p2a p2b p2p p2pb p2n p2nb rsti
    let {$line}_dn = supply - $line
  end

  * Reference-line crossings at 10, 50 and 90 %, for the glitch count
  let last = length(time) - 1
  let before = last - 1
  let later = time[1,$&last]
  foreach line p2p p2pb p2n p2nb
    foreach level low half high
      let state = $line gt $level
      let turns_{$line}_{$level} = abs(state[1,$&last] - state[0,$&before])
    end
  end

  * CYCLES
  * Phase edges and bits are measured only once reset is released, because the latched reset
  * holds phase 2 off until then.
  let first_setup = reset_cycles + hold_cycles
  let cycle_start = 0
  let first_fall = -1
  let cycle = 0
  while cycle lt cycles
    let count = cycle + 1
    let clk_fall = -1
    meas tran clk_fall when v(clk)=$&half fall=$&count > /dev/null
    let clk_rise = -1
    meas tran clk_rise when v(clk)=$&half rise=$&count > /dev/null
    if (clk_fall le cycle_start) or (clk_rise le clk_fall)
      let missing = missing + 1
    end
    if cycle eq reset_cycles
      let first_fall = clk_fall
    end
    let last_fall = clk_fall

    if cycle ge reset_cycles
      * SETUP OF D
      * d changes once between the clk rise that starts the cycle and the clk fall, both at the pins
      if cycle ge first_setup
        let d_change = -1
        meas tran d_change when v(d)=$&half cross=1 td=$&cycle_start > /dev/null
        let setup = clk_fall - d_change
        if (d_change le cycle_start) or (setup le 0)
          let missing = missing + 1
        end
        if setup gt setup_most
          let setup_most = setup
        end
      end

      * Reference lines follow d as it was when clk fell
      let d_level = -1
      meas tran d_level find v(d) at=$&clk_fall > /dev/null
      if d_level lt -0.5
        let missing = missing + 1
      end
      if d_level gt half
        set active = p2p
        set active_n = p2pb
        set idle = p2n
        set idle_n = p2nb
      else
        set active = p2n
        set active_n = p2nb
        set idle = p2p
        set idle_n = p2pb
      end

      * BIT CHECK
      * Every reference line is off when clk falls. Until the next clk fall, the active pair
      * crosses each level exactly twice and the idle pair never.
      let wrong = 0
      set start_lines = ( $active {$active_n}_dn $idle {$idle_n}_dn )
      foreach line $start_lines
        let level_at_start = -1
        meas tran level_at_start find $line at=$&clk_fall > /dev/null
        if level_at_start lt -0.5
          let missing = missing + 1
        end
        if level_at_start gt low
          let wrong = wrong + 1
        end
      end
      let finish = clk_fall + period
      if finish gt stop
        let finish = stop
      end
      let inside = (later gt clk_fall) and (later le finish)
      foreach level low half high
        foreach line $active $active_n
          let turns = mean(turns_{$line}_{$level} * inside)*length(inside)
          if abs(turns - 2) gt 0.5
            let wrong = wrong + 1
          end
        end
        foreach line $idle $idle_n
          let turns = mean(turns_{$line}_{$level} * inside)*length(inside)
          if turns gt 0.5
            let wrong = wrong + 1
          end
        end
      end
      if wrong gt 0
        let bit_errors = bit_errors + 1
      end

      * PHASE EDGES
      * A cycle that missed its bit leaves its reference lines out, so that the miss is counted as
      * a bit error and not as edges that could not be measured.
      foreach transition 1 2
        if $transition eq 1
          let start = clk_fall
          set advanced_line = p1a_dn
          set off_lines = ( p1_dn p1b )
          if wrong eq 0
            set on_lines = ( p2 p2a p2b_dn $active {$active_n}_dn )
          else
            set on_lines = ( p2 p2a p2b_dn )
          end
        else
          let start = clk_rise
          set advanced_line = p2a_dn
          if wrong eq 0
            set off_lines = ( p2_dn p2b {$active}_dn $active_n )
          else
            set off_lines = ( p2_dn p2b )
          end
          set on_lines = ( p1 p1a p1b_dn )
        end
        foreach line $advanced_line $off_lines $on_lines
          let crossing = -1
          meas tran crossing when $line=$&half rise=1 td=$&start > /dev/null
          let rise_time = -1
          meas tran rise_time trig $line val=$&low rise=1 td=$&start targ $line val=$&high rise=1 td=$&start > /dev/null
          if (crossing le start) or (crossing gt start + window) or (rise_time le 0)
            let missing = missing + 1
          end
          if rise_time gt edge_most
            let edge_most = rise_time
          end
          let at_{$line} = crossing
        end

        let last_off = at_{$advanced_line}
        let first_main_off = 1
        foreach line $off_lines
          let crossing = at_{$line}
          if crossing gt last_off
            let last_off = crossing
          end
          if crossing lt first_main_off
            let first_main_off = crossing
          end
        end
        let first_on = 1
        foreach line $on_lines
          let crossing = at_{$line}
          if crossing lt first_on
            let first_on = crossing
          end
        end

        let nonoverlap = first_on - last_off
        let advance = first_main_off - at_{$advanced_line}
        if nonoverlap lt nonoverlap_least
          let nonoverlap_least = nonoverlap
        end
        if nonoverlap gt nonoverlap_most
          let nonoverlap_most = nonoverlap
        end
        if advance lt advance_least
          let advance_least = advance
        end
      end
    end

    let cycle_start = clk_rise
    let cycle = cycle + 1
  end

  * PHASE 2 HELD IN RESET
  * rsti must fall in the phase 1 that starts the first measured cycle. From the start until clk
  * falls in that cycle, a phase-2 line that leaves its off level by more than 10 % of vdd has
  * switched, and each such line counts as a bit error.
  let rsti_fall = -1
  meas tran rsti_fall when v(rsti)=$&half fall=1 > /dev/null
  if (rsti_fall le reset_cycles*period) or (rsti_fall ge first_fall)
    let missing = missing + 1
  else
    foreach line p2 p2a p2p p2n p2b_dn p2pb_dn p2nb_dn
      let peak = -1
      meas tran peak max $line from=0 to=$&first_fall > /dev/null
      if peak lt -0.5
        let missing = missing + 1
      end
      if peak gt low
        let bit_errors = bit_errors + 1
      end
    end
  end

  * RESET RELEASE
  foreach line rsti_dn rstib
    let release_time = -1
    meas tran release_time trig $line val=$&low rise=1 targ $line val=$&high rise=1 > /dev/null
    if release_time le 0
      let missing = missing + 1
    end
    if release_time gt edge_most
      let edge_most = release_time
    end
  end

  * SUPPLY
  * mean over the cycles after the release, with phase 2 running
  let supply_current = -1
  meas tran supply_current avg i(vclocks) from=$&first_fall to=$&last_fall > /dev/null
  if (supply_current le 0) or (last_fall le first_fall)
    let missing = missing + 1
  end

  * FIGURES
  * A setup above the datasheet's 3 ns would test less than it promises, so it voids the run.
  let d_setup_ns = setup_most*1e9
  if missing gt 0
    echo "error: $&missing edges or levels could not be measured, no figures printed"
  else
    if d_setup_ns gt 3
      echo "error: d changes $&d_setup_ns ns before clk falls at the pins, more than 3 ns, no figures printed"
    else
      let nonoverlap_ns = nonoverlap_least*1e9
      let nonoverlap_max_ns = nonoverlap_most*1e9
      let advance_ns = advance_least*1e9
      let edge_ns = edge_most*1e9
      let supply_ua = supply_current*1e6
      echo "nonoverlap_ns = $&nonoverlap_ns"
      echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
      echo "advance_ns = $&advance_ns"
      echo "edge_ns = $&edge_ns"
      echo "bit_errors = $&bit_errors"
      echo "supply_ua = $&supply_ua"
      echo "d_setup_ns = $&d_setup_ns"
    end
  end
else
  echo "error: no operating point in phase 1 with reset asserted, no figures printed"
end
.endc
.end
