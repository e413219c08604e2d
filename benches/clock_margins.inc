* Clock margins of the switch lines xcore.p1 ... xcore.rstib, for the clocks benches. The deck
* sets period, reset_cycles, hold_cycles and cycles as csparams, and drives clk, d and rst.
.control
set num_threads=1
save v(vdd) v(clk) v(d) v(xcore.p1) v(xcore.p1b) v(xcore.p1a) v(xcore.p2) v(xcore.p2b) v(xcore.p2a)
+ v(xcore.p2p) v(xcore.p2pb) v(xcore.p2n) v(xcore.p2nb) v(xcore.rsti) v(xcore.rstib)

* OPERATING POINT
* The run starts in reset with clk high, so phase 1 must be on and phase 2 off.
* A failed op leaves these vectors empty, start_ok stays 0 and nothing is printed.
let start_ok = 0
optran 1 1 1 0 0 0
op
let supply = v(vdd)
let low = 0.1*supply
let high = 0.9*supply
let start_ok = (v(xcore.p1) gt high) and (v(xcore.p1a) gt high) and (v(xcore.p1b) lt low) and (v(xcore.p2) lt low) and (v(xcore.p2a) lt low) and (v(xcore.p2b) gt high) and (v(xcore.p2p) lt low) and (v(xcore.p2n) lt low) and (v(xcore.p2pb) gt high) and (v(xcore.p2nb) gt high) and (v(xcore.rsti) gt high) and (v(xcore.rstib) lt low)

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
  foreach line p1 p1a p1b p2 p2a p2b p2p p2pb p2n p2nb rsti rstib
    let $line = v(xcore.$line)
  end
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
  meas tran rsti_fall when v(xcore.rsti)=$&half fall=1 > /dev/null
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
      echo "nonoverlap_ns = $&nonoverlap_ns"
      echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
      echo "advance_ns = $&advance_ns"
      echo "edge_ns = $&edge_ns"
      echo "bit_errors = $&bit_errors"
      echo "d_setup_ns = $&d_setup_ns"
    end
  end
else
  echo "error: no operating point in phase 1 with reset asserted, no figures printed"
end
.endc
