merilo injection phase transfer of one pulse
.include $ROOT/spice/merilo.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr_dc 0 {vdd}
vddr_step vddr vddr_dc pwl(0 0 1 0) $ stepped in the ring supply section
vss vss 0 0

* REFERENCE
* One rising edge at ref_ps; the free run puts it past the end. A first edge at
* 0.2 ns, before inj_en rises, fires the replica stage once, because its first
* firing after power-up comes about 12 ps late and the IP never sees it in lock.
.param ref_ps=1e6
vprime ref_src ref_mid pwl(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n 0)
vref ref_mid 0 pulse(0 {vdd} {ref_ps*1e-12} 100p 100p 4.9n 10n)
rref ref_src ref_in 100
venable enable_src 0 pwl(0 0 1.8n 0 1.9n {vdd})
renable enable_src inj_en 1k

* BAND BITS AND DAC CODE
* Each line comes from a buf_2 in the IP; 1 kohm stands in for its output,
* which moves no figure here by 0.03 ps.
.param band_bits=0 code=128
vb0 b0_src 0 {vdd*(band_bits%2)}
vb1 b1_src 0 {vdd*(floor(band_bits/2)%2)}
vb2 b2_src 0 {vdd*(floor(band_bits/4)%2)}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
vd0 d0_src 0 {vdd*(code%2)}
vd1 d1_src 0 {vdd*(floor(code/2)%2)}
vd2 d2_src 0 {vdd*(floor(code/4)%2)}
vd3 d3_src 0 {vdd*(floor(code/8)%2)}
vs1 s1_src 0 {vdd*(floor(code/16) >= 1)}
vs2 s2_src 0 {vdd*(floor(code/16) >= 2)}
vs3 s3_src 0 {vdd*(floor(code/16) >= 3)}
vs4 s4_src 0 {vdd*(floor(code/16) >= 4)}
vs5 s5_src 0 {vdd*(floor(code/16) >= 5)}
vs6 s6_src 0 {vdd*(floor(code/16) >= 6)}
vs7 s7_src 0 {vdd*(floor(code/16) >= 7)}
vs8 s8_src 0 {vdd*(floor(code/16) >= 8)}
vs9 s9_src 0 {vdd*(floor(code/16) >= 9)}
vs10 s10_src 0 {vdd*(floor(code/16) >= 10)}
vs11 s11_src 0 {vdd*(floor(code/16) >= 11)}
vs12 s12_src 0 {vdd*(floor(code/16) >= 12)}
vs13 s13_src 0 {vdd*(floor(code/16) >= 13)}
vs14 s14_src 0 {vdd*(floor(code/16) >= 14)}
vs15 s15_src 0 {vdd*(floor(code/16) >= 15)}
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rs1 s1_src s1 1k
rs2 s2_src s2 1k
rs3 s3_src s3 1k
rs4 s4_src s4 1k
rs5 s5_src s5 1k
rs6 s6_src s6 1k
rs7 s7_src s7 1k
rs8 s8_src s8 1k
rs9 s9_src s9 1k
rs10 s10_src s10 1k
rs11 s11_src s11 1k
rs12 s12_src s12 1k
rs13 s13_src s13 1k
rs14 s14_src s14 1k
rs15 s15_src s15 1k

* START
* Every run starts with vgnd at the level it settles to at this band and code,
* so the ring runs at its final frequency within three periods instead of 15 ns.
.param vgnd_start=0.6
.ic v(ph0)=0.3 v(xring.vgnd)={vgnd_start}

* BLOCKS AS IN THE IP
xpulse ref_in inj_en b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss ring_osc
xpd pd_clk ph2 ph0 refclk late vdd vss phase_detector
xout q0 clk_out vdd vss output_buffer
cspine clk_out vss 0.5p
xwires gate vcas itune ph0 ph2 q0 q1 pd_clk refclk divclk late inj_en b0 b1 b2 d0 d1 d2 d3
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss vss vss vss merilo_wires

* DIVIDER
* Its clock gates stand in for it, because it moves no figure here by 0.03 ps
* and costs nearly half the bench's time.
cdivider q1 vss 10f
rdivclk divclk vss 1meg

* SOLVER
* KLU is chosen by a card, because the control block's resets drop an option
* set there.
.option klu

.control
set num_threads=1
option method=trap
let half = @vdd[dc]/2
save v(q0) v(xring.vgnd)
let target_ghz = 1.0

* BAND AT MID CODE
* The search runs take a 20 ps step, which moves the frequency by about 0.2%;
* the free run and the pulses take 10 ps.
* Band bits add capacitance, so the frequency falls as band_bits rises. A
* bisection brackets the target between two neighbouring bands, and the band
* with the target nearer its mid-code frequency is kept.
let ghz_at_bits = vector(8)*0 - 1
let vgnd_at_bits = vector(8)*0 + 0.6
let bits_low = 0
let bits_high = 7
let search_runs = 0
let ends_done = 0
let vgnd_now = 0.6
alterparam code = 128
while ends_done lt 2
  if bits_high - bits_low gt 1
    let bits_now = floor((bits_low + bits_high)/2)
  else
    if ends_done eq 0
      let bits_now = bits_low
    else
      let bits_now = bits_high
    end
    let ends_done = ends_done + 1
  end
  if ghz_at_bits[$&bits_now] lt 0
    alterparam band_bits = $&bits_now
    alterparam vgnd_start = $&vgnd_now
    reset
    tran 5p 11n 0 20p
    let search_runs = search_runs + 1
    meas tran swing_high max v(q0) from=4n to=11n
    meas tran swing_low min v(q0) from=4n to=11n
    if swing_high - swing_low lt half
      echo "inject: ring does not oscillate at band bits $&bits_now and code 128"
      quit 1
    end
    meas tran rise_first when v(q0)=$&half rise=1 td=4n
    meas tran rise_last when v(q0)=$&half rise=4 td=4n
    meas tran vgnd_level avg v(xring.vgnd) from=4n to=11n
    set run_plot = $curplot
    setplot const
    let ghz_now = -1
    let ghz_now = 3/({$run_plot}.rise_last - {$run_plot}.rise_first)/1e9
    if ghz_now le 0
      echo "inject: no frequency at band bits $&bits_now and code 128"
      quit 1
    end
    let ghz_at_bits[$&bits_now] = ghz_now
    let vgnd_at_bits[$&bits_now] = {$run_plot}.vgnd_level
    let vgnd_now = vgnd_at_bits[$&bits_now]
    destroy all
  end
  if bits_high - bits_low gt 1
    if ghz_at_bits[$&bits_now] gt target_ghz
      let bits_low = bits_now
    else
      let bits_high = bits_now
    end
  end
end
let distance_low = abs(ln(ghz_at_bits[$&bits_low]/target_ghz))
let distance_high = abs(ln(ghz_at_bits[$&bits_high]/target_ghz))
let bits_now = bits_high
if distance_low lt distance_high
  let bits_now = bits_low
end
alterparam band_bits = $&bits_now
let band = 7 - bits_now
let vgnd_best = vgnd_at_bits[$&bits_now]

* CODE BY SECANT
* The first step assumes about 0.1% a code, later steps the last two runs.
let code_last = 128
let ghz_last = ghz_at_bits[$&bits_now]
let code_best = 128
let ghz_best = ghz_last
let code_now = 128 + (target_ghz - ghz_last)/(0.001*ghz_last)
let secant_runs = 0
while (secant_runs lt 3) and (abs(ghz_best/target_ghz - 1) gt 0.002)
  let code_now = floor(code_now + 0.5)
  if code_now lt 0
    let code_now = 0
  end
  if code_now gt 255
    let code_now = 255
  end
  if code_now eq code_last
    let secant_runs = 3
  else
    alterparam code = $&code_now
    alterparam vgnd_start = $&vgnd_best
    reset
    tran 5p 11n 0 20p
    let search_runs = search_runs + 1
    meas tran swing_high max v(q0) from=4n to=11n
    meas tran swing_low min v(q0) from=4n to=11n
    if swing_high - swing_low lt half
      echo "inject: ring does not oscillate at band $&band and code $&code_now"
      quit 1
    end
    meas tran rise_first when v(q0)=$&half rise=1 td=4n
    meas tran rise_last when v(q0)=$&half rise=6 td=4n
    meas tran vgnd_level avg v(xring.vgnd) from=4n to=11n
    set run_plot = $curplot
    setplot const
    let ghz_now = -1
    let ghz_now = 5/({$run_plot}.rise_last - {$run_plot}.rise_first)/1e9
    if ghz_now le 0
      echo "inject: no frequency at band $&band and code $&code_now"
      quit 1
    end
    let vgnd_now = {$run_plot}.vgnd_level
    destroy all
    if abs(ghz_now - target_ghz) lt abs(ghz_best - target_ghz)
      let code_best = code_now
      let ghz_best = ghz_now
      let vgnd_best = vgnd_now
    end
    let slope = (ghz_now - ghz_last)/(code_now - code_last)
    let code_last = code_now
    let ghz_last = ghz_now
    let code_now = code_now + (target_ghz - ghz_now)/slope
    let secant_runs = secant_runs + 1
  end
end
alterparam code = $&code_best
alterparam vgnd_start = $&vgnd_best

* FREE RUN
* Every run is identical up to its reference edge, so the free run's q0
* edges are the reference against which each pulse's move is read.
let base_ps = 3500
let free_rises = floor(8.2*ghz_best)
alterparam ref_ps = 1e6
reset
tran 5p 11n 0 10p
meas tran swing_high max v(q0) from=2.5n to=11n
meas tran swing_low min v(q0) from=2.5n to=11n
if swing_high - swing_low lt half
  echo "inject: ring does not oscillate at band $&band and code $&code_best"
  quit 1
end
set run_plot = $curplot
setplot const
let free = vector(free_rises)*0 - 1
let idx = 0
while idx lt free_rises
  let rise_count = idx + 1
  setplot $run_plot
  meas tran rise_time when v(q0)=$&half rise=$&rise_count td=2.5n
  setplot const
  let free[$&idx] = {$run_plot}.rise_time*1e12
  if free[$&idx] le 0
    echo "inject: free run ends early"
    quit 1
  end
  let idx = idx + 1
end
destroy all
let period_ps = (free[free_rises - 1] - free[0])/(free_rises - 1)
let f_ghz = 1e3/period_ps

* PULSES
* Sixteen edges spread over one period, then six at 10, 20 and 30 ps either
* side of the zero that the first sixteen show, then six around the strongest
* pull on each side, which sets the lock range. The move is read 3 ns after
* the edge, when the pulse's disturbance has died away.
let read_delay_ps = 3000
let coarse = 16
let fine = coarse + 6
let points = fine + 6
let ref_at = vector(points)*0
let phase = vector(points)*0
let moved = vector(points)*0
let k = 0
while k lt coarse
  let ref_at[$&k] = base_ps + k*period_ps/coarse
  let k = k + 1
end

let k = 0
while k lt points
  if k eq coarse
    let ranked = phase
    let rank_order = vector(coarse)
    let zero_phase = -1
    let sorted_count = coarse
    let pick = 0
    let i = 0
    while i lt sorted_count
      let pick = 0
      let m = 0
      while m lt sorted_count
        if ranked[$&m] lt ranked[$&pick]
          let pick = m
        end
        let m = m + 1
      end
      let rank_order[$&i] = pick
      let ranked[$&pick] = 1e9
      let i = i + 1
    end
    let best_slope = 0
    let i = 0
    while i lt sorted_count
      let index_this = rank_order[$&i]
      let following = i + 1 - sorted_count*floor((i + 1)/sorted_count)
      let index_next = rank_order[$&following]
      let phase_this = phase[$&index_this]
      let phase_next = phase[$&index_next]
      if phase_next lt phase_this
        let phase_next = phase_next + period_ps
      end
      if (moved[$&index_this] lt 0) and (moved[$&index_next] ge 0)
        let slope = (moved[$&index_next] - moved[$&index_this])/(phase_next - phase_this)
        if slope gt best_slope
          let best_slope = slope
          let zero_phase = phase_this - moved[$&index_this]/slope
        end
      end
      let i = i + 1
    end
    if zero_phase lt 0
      echo "inject: no restoring zero over the period"
      quit 1
    end
    let i = 0
    while i lt 6
      let wanted = zero_phase + 10*(i - 3 + (i gt 2))
      let edge = free[0] - wanted - base_ps
      let slot = coarse + i
      let ref_at[$&slot] = base_ps + edge - period_ps*floor(edge/period_ps)
      let i = i + 1
    end
  end

* PEAKS
* On each side the strongest pull so far and its nearest points below and
* above. The first round halves both gaps beside it, the second runs once at
* the vertex of a parabola through the three, or halves the wider gap where
* the vertex falls within 1 ps of a point already run.
  if (k eq fine) or (k eq fine + 4)
    let peak_slot = k
    foreach side 1 -1
      let side_sign = $side
      let peak_error = 0
      let peak_pull = 0
      let i = 0
      while i lt k
        let offset = phase[$&i] - zero_phase + period_ps/2
        let error_now = offset - period_ps*floor(offset/period_ps) - period_ps/2
        if (error_now*side_sign gt 0) and (moved[$&i]*side_sign gt peak_pull)
          let peak_error = error_now
          let peak_pull = moved[$&i]*side_sign
        end
        let i = i + 1
      end
      if peak_pull le 0
        echo "inject: no pull on one side of the zero"
        quit 1
      end
      let below_error = -1e9
      let below_pull = 0
      let above_error = 1e9
      let above_pull = 0
      let i = 0
      while i lt k
        let offset = phase[$&i] - zero_phase + period_ps/2
        let error_now = offset - period_ps*floor(offset/period_ps) - period_ps/2
        if (error_now lt peak_error) and (error_now gt below_error)
          let below_error = error_now
          let below_pull = moved[$&i]*side_sign
        end
        if (error_now gt peak_error) and (error_now lt above_error)
          let above_error = error_now
          let above_pull = moved[$&i]*side_sign
        end
        let i = i + 1
      end
      if (below_error lt -1e8) or (above_error gt 1e8)
        echo "inject: the strongest pull lies at the end of the period"
        quit 1
      end
      if k eq fine
        let wanted_first = (below_error + peak_error)/2
        let wanted_second = (peak_error + above_error)/2
      else
        let wanted_first = (below_error + peak_error)/2
        if above_error - peak_error gt peak_error - below_error
          let wanted_first = (peak_error + above_error)/2
        end
        let span_below = peak_error - below_error
        let span_above = peak_error - above_error
        let curvature = span_below*(peak_pull - above_pull) - span_above*(peak_pull - below_pull)
        if curvature ne 0
          let vertex = peak_error - 0.5*(span_below^2*(peak_pull - above_pull) - span_above^2*(peak_pull - below_pull))/curvature
          if (vertex gt below_error + 1) and (vertex lt above_error - 1) and (abs(vertex - peak_error) gt 1)
            let wanted_first = vertex
          end
        end
      end
      let edge = free[0] - zero_phase - wanted_first - base_ps
      let ref_at[$&peak_slot] = base_ps + edge - period_ps*floor(edge/period_ps)
      let peak_slot = peak_slot + 1
      if k eq fine
        let edge = free[0] - zero_phase - wanted_second - base_ps
        let ref_at[$&peak_slot] = base_ps + edge - period_ps*floor(edge/period_ps)
        let peak_slot = peak_slot + 1
      end
    end
  end

  let edge_ps = floor(ref_at[$&k]*10 + 0.5)/10
  alterparam ref_ps = $&edge_ps
  reset
  let stop_at = (edge_ps + read_delay_ps + 1300)*1e-12
  let read_at = (edge_ps + read_delay_ps)*1e-12
  tran 5p $&stop_at 0 10p
  meas tran rise_after when v(q0)=$&half rise=1 td=$&read_at
  set run_plot = $curplot
  setplot const
  let rise_ps = -1
  let rise_ps = {$run_plot}.rise_after*1e12
  destroy all
  if rise_ps le 0
    echo "inject: no ring edge after the pulse at $&edge_ps ps"
    quit 1
  end
  let idx = floor((rise_ps - free[0])/period_ps + 0.5)
  if idx ge free_rises
    echo "inject: the ring edge after the pulse lies past the free run"
    quit 1
  end
  let moved[$&k] = free[$&idx] - rise_ps
  let lead = free[0] - edge_ps
  let phase[$&k] = lead - period_ps*floor(lead/period_ps)
  let k = k + 1
end

* ZERO OVER EVERY POINT
let ranked = phase
let rank_order = vector(points)
let sorted_count = points
let i = 0
while i lt sorted_count
  let pick = 0
  let m = 0
  while m lt sorted_count
    if ranked[$&m] lt ranked[$&pick]
      let pick = m
    end
    let m = m + 1
  end
  let rank_order[$&i] = pick
  let ranked[$&pick] = 1e9
  let i = i + 1
end
let best_slope = 0
let zero_phase = -1
let i = 0
while i lt sorted_count
  let index_this = rank_order[$&i]
  let following = i + 1 - sorted_count*floor((i + 1)/sorted_count)
  let index_next = rank_order[$&following]
  let phase_this = phase[$&index_this]
  let phase_next = phase[$&index_next]
  if phase_next lt phase_this
    let phase_next = phase_next + period_ps
  end
  if (moved[$&index_this] lt 0) and (moved[$&index_next] ge 0)
    let slope = (moved[$&index_next] - moved[$&index_this])/(phase_next - phase_this)
    if slope gt best_slope
      let best_slope = slope
      let zero_phase = phase_this - moved[$&index_this]/slope
    end
  end
  let i = i + 1
end

* STABLE ZEROS
* A move under 2 ps counts as no move, so the gated part of the period, where
* the switch never closes, adds no zero of its own.
let sign_last = 0
let i = 0
while (i lt sorted_count) and (sign_last eq 0)
  let index_this = rank_order[$&i]
  if abs(moved[$&index_this]) gt 2
    let sign_last = moved[$&index_this]/abs(moved[$&index_this])
  end
  let i = i + 1
end
let stable_zeros = 0
let i = 0
while i lt sorted_count
  let index_this = rank_order[$&i]
  if abs(moved[$&index_this]) gt 2
    let sign_now = moved[$&index_this]/abs(moved[$&index_this])
    if (sign_last lt 0) and (sign_now gt 0)
      let stable_zeros = stable_zeros + 1
    end
    let sign_last = sign_now
  end
  let i = i + 1
end

* ERRORS AND SLOPES
let error = vector(points)
let late_sum = 0
let late_norm = 0
let early_sum = 0
let early_norm = 0
let i = 0
while i lt points
  let offset = phase[$&i] - zero_phase + period_ps/2
  let error[$&i] = offset - period_ps*floor(offset/period_ps) - period_ps/2
  if (error[$&i] gt 0) and (error[$&i] le 30.5)
    let late_sum = late_sum + moved[$&i]*error[$&i]
    let late_norm = late_norm + error[$&i]^2
  end
  if (error[$&i] lt 0) and (error[$&i] ge -30.5)
    let early_sum = early_sum + moved[$&i]*error[$&i]
    let early_norm = early_norm + error[$&i]^2
  end
  let i = i + 1
end

* RING SUPPLY
* Timing moves that bypass the ring's frequency, in ps per V of vddr and positive
* when the edge is later at the higher vddr: q0's rise against the injection crossing
* (ph0 rising through ph2) for the level restorers, and the switch gate's rise
* against the reference edge for the replica stage. Each of the two runs holds vddr
* 50 mV off, with vgnd started as far off its free-run level, which keeps the ring
* within about 20 ps of the free run's phase. Both reference edges come where the
* injection's zero puts them in lock, because the gate's delay moves by up to 0.8 ps
* over the ring's cycle. The gate is read on the second edge after the priming
* one, as before the priming edge was added. The restorer delay is the mean over
* the crossings from 2 ns after the first edge up to the second.
let restorer_ps = vector(2)
let gate_ps = vector(2)
let supply_index = 0
let first_edge_ps = free[0] - zero_phase
if first_edge_ps lt base_ps
  let first_edge_ps = first_edge_ps + period_ps*(0 - floor((first_edge_ps - base_ps)/period_ps))
end
let first_edge_ps = floor(first_edge_ps*10 + 0.5)/10
let second_edge_ps = first_edge_ps + 10000
let supply_stop = (second_edge_ps + 800)*1e-12
let crossing_from = (first_edge_ps + 2000)*1e-12
let crossing_to = (second_edge_ps - 300)*1e-12
alterparam ref_ps = $&first_edge_ps
foreach supply_step -0.05 0.05
  let vgnd_supply = vgnd_best + $supply_step
  alterparam vgnd_start = $&vgnd_supply
  reset
  save v(q0) v(ph0) v(ph2) v(ref_in) v(gate)
  alter @vddr_step[pwl] = [ 0 $supply_step 1 $supply_step ]
  tran 5p $&supply_stop 0 10p
  set run_plot = $curplot

  * RESTORER
  let delay_sum = 0
  let delay_count = 0
  let crossing_count = 1
  while crossing_count lt 20
    let crossing = -1
    meas tran crossing when v(ph0)=v(ph2) rise=$&crossing_count td=$&crossing_from
    let q0_rise = -1
    if (crossing gt crossing_from) and (crossing lt crossing_to)
      meas tran q0_rise when v(q0)=$&half rise=1 td=$&crossing
    end
    if q0_rise gt crossing
      let delay_sum = delay_sum + q0_rise - crossing
      let delay_count = delay_count + 1
      let crossing_count = crossing_count + 1
    else
      let crossing_count = 20
    end
  end

  * SWITCH GATE
  let ref_rise = -1
  meas tran ref_rise when v(ref_in)=$&half rise=3
  let gate_rise = -1
  meas tran gate_rise when v(gate)=$&half rise=1 td=$&ref_rise

  setplot const
  let restorer_count = {$run_plot}.delay_count
  let second_ref = {$run_plot}.ref_rise
  let gate_delay = {$run_plot}.gate_rise - second_ref
  if restorer_count lt 4
    echo "inject: fewer than 4 restorer delays at a ring supply $supply_step V off"
    quit 1
  end
  if (second_ref le crossing_to) or (gate_delay le 0)
    echo "inject: no switch gate edge after the second reference edge at a ring supply $supply_step V off"
    quit 1
  end
  let restorer_ps[$&supply_index] = {$run_plot}.delay_sum/restorer_count*1e12
  let gate_ps[$&supply_index] = gate_delay*1e12
  destroy all
  let supply_index = supply_index + 1
end
let restorer_shift_ps_per_v = (restorer_ps[1] - restorer_ps[0])/0.1
let gate_shift_ps_per_v = (gate_ps[1] - gate_ps[0])/0.1

* LOCKED SUPPLY STEP
* Two runs locked on every reference edge from the injection's zero, one with vddr
* stepped 20 mV up 2 ns after edge step_edge, one without. The move is read on the
* last injection crossing (and q0 rise) before each of the 9th to 12th edges after
* the step, as the loop bench reads its own step, and is positive late.
let step_edge = 6
let read_first = step_edge + 9
let read_count = 4
let read_last = read_first + read_count - 1
let step_start = (first_edge_ps + (step_edge - 1)*10000 + 2000)*1e-12
let step_end = step_start + 100e-12
let locked_stop = (first_edge_ps + (read_last - 1)*10000 + period_ps + 100)*1e-12
let crossing_mean = vector(2)
let rise_mean = vector(2)
let locked_index = 0
alterparam ref_ps = $&first_edge_ps
alterparam vgnd_start = $&vgnd_best
foreach locked_step 0 0.02
  reset
  save v(q0) v(ph0) v(ph2)
  alter @vddr_step[pwl] = [ 0 0 $&step_start 0 $&step_end $locked_step ]
  tran 5p $&locked_stop 0 10p
  set run_plot = $curplot

  * Both candidates start 1.5 ring periods ahead of the edge, and the later one
  * that still comes before the edge is kept. The run goes on a period past the
  * last edge, so the second candidate is always there.
  let crossing_sum = 0
  let rise_sum = 0
  let read_ok = 0
  let edge_index = read_first
  while edge_index le read_last
    let edge_at = (first_edge_ps + (edge_index - 1)*10000)*1e-12
    let look_from = edge_at - 1.5*period_ps*1e-12
    let crossing_a = -1
    let crossing_b = -1
    meas tran crossing_a when v(ph0)=v(ph2) rise=1 td=$&look_from
    meas tran crossing_b when v(ph0)=v(ph2) rise=2 td=$&look_from
    let crossing_last = crossing_a
    if (crossing_b gt crossing_a) and (crossing_b lt edge_at)
      let crossing_last = crossing_b
    end
    let rise_a = -1
    let rise_b = -1
    meas tran rise_a when v(q0)=$&half rise=1 td=$&look_from
    meas tran rise_b when v(q0)=$&half rise=2 td=$&look_from
    let rise_last = rise_a
    if (rise_b gt rise_a) and (rise_b lt edge_at)
      let rise_last = rise_b
    end
    if (crossing_last gt look_from) and (crossing_last lt edge_at) and (rise_last gt look_from) and (rise_last lt edge_at)
      let crossing_sum = crossing_sum + crossing_last - edge_at
      let rise_sum = rise_sum + rise_last - edge_at
      let read_ok = read_ok + 1
    end
    let edge_index = edge_index + 1
  end

  setplot const
  let locked_reads = {$run_plot}.read_ok
  if locked_reads lt read_count
    echo "inject: a locked edge without a crossing or q0 rise before it, ring supply stepped by $locked_step V"
    quit 1
  end
  let crossing_mean[$&locked_index] = {$run_plot}.crossing_sum/read_count*1e12
  let rise_mean[$&locked_index] = {$run_plot}.rise_sum/read_count*1e12
  destroy all
  let locked_index = locked_index + 1
end
let locked_move_ps_per_v = (crossing_mean[1] - crossing_mean[0])/0.02
let locked_output_move_ps_per_v = (rise_mean[1] - rise_mean[0])/0.02

* REPORT
echo "restorer_shift_ps_per_v = $&restorer_shift_ps_per_v"
echo "gate_shift_ps_per_v = $&gate_shift_ps_per_v"
echo "locked_move_ps_per_v = $&locked_move_ps_per_v"
echo "locked_output_move_ps_per_v = $&locked_output_move_ps_per_v"
echo "search_runs = $&search_runs"
echo "f_ghz = $&f_ghz"
echo "band = $&band"
echo "code = $&code_best"
echo "zero_lead_ps = $&zero_phase"
let ranked = error
let i = 0
while i lt points
  let pick = 0
  let m = 0
  while m lt points
    if ranked[$&m] lt ranked[$&pick]
      let pick = m
    end
    let m = m + 1
  end
  let ranked[$&pick] = 1e9
  let error_now = error[$&pick]
  let moved_now = moved[$&pick]
  echo "error_ps_$&i = $&error_now"
  echo "moved_ps_$&i = $&moved_now"
  let i = i + 1
end
echo "points = $&points"
let pull_late = 0
let pull_early = 0
let i = 0
while i lt points
  if error[$&i]*moved[$&i] gt 0
    if moved[$&i] gt pull_late
      let pull_late = moved[$&i]
    end
    if moved[$&i] lt pull_early
      let pull_early = moved[$&i]
    end
  end
  let i = i + 1
end
echo "pull_late_ps = $&pull_late"
echo "pull_early_ps = $&pull_early"
echo "stable_zeros = $&stable_zeros"
echo "zero_phase_ps = $&zero_phase"
if (late_norm gt 0) and (early_norm gt 0) and (zero_phase ge 0)
  let beta_late = late_sum/late_norm
  let beta_early = early_sum/early_norm
  echo "beta_late = $&beta_late"
  echo "beta_early = $&beta_early"
else
  echo "inject: too few points within 30 ps of the zero"
  quit 1
end
.endc

.end
