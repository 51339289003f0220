merilo detector zero against the injection zero
.include $ROOT/spice/merilo.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vss vss 0 0

* REFERENCE
* One rising edge at ref_ps. A first edge at 0.2 ns, before inj_en rises,
* fires the replica stage once, because its first firing after power-up comes
* about 12 ps late and the IP never sees it in lock.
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
.param skew_v=0
.ic v(ph0)=0.3 v(xring.vgnd)={vgnd_start}

* BLOCKS AS IN THE IP
xpulse ref_in inj_en b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss ring_osc
* vskew moves the detector's offset as a mismatch seed would, for the loop's
* detector term.
vskew ph2_pin ph2 {skew_v}
xpd pd_clk ph2_pin ph0 refclk late vdd vss phase_detector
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
* TERM MODE (a copy sets N and the two skews for the loop's detector term)
let term_n = 0
let term_late_v = 0
let term_early_v = 0
let term_band = -1
set n_list = ( 8 12 )
set end_list = ( 0 1 )
set band_search = 1
if term_n gt 0
  set n_list = ( $&term_n )
  set end_list = ( 0 )
end
if term_band ge 0
  set band_search = 0
end
let supply = @vdd[dc]
let half = supply/2
save v(q0) v(ph0) v(ph2) v(gate) v(xring.vgnd) v(pd_clk) v(xpd.late_b) v(xpd.early_b)

* BANDS THAT HOLD EACH TARGET
* Band bits add capacitance, so the frequency falls as band_bits rises. The
* fastest band holding a target is the lowest bits whose code 0 is at or below
* it, the slowest the highest bits whose code 255 is at or above it; both are
* found by halving, and a band end is run only once. The search runs take a
* 20 ps step, which moves the frequency by about 0.2%, a code or two; the
* figures come from 10 ps runs.
let ghz_code0 = vector(8)*0 - 1
let ghz_code255 = vector(8)*0 - 1
let vgnd_code0 = 0.6
let vgnd_code255 = 0.6
let fast_bits = vector(2)
let slow_bits = vector(2)
let band_runs = 0
let target_index = 0
if $band_search eq 0
  set n_list_searched = ( )
else
  set n_list_searched = ( $n_list )
end
foreach n_ratio $n_list_searched
  let target_ghz = $n_ratio/10
  foreach code_end 0 255
    let bits_low = 0
    let bits_high = 7
    let bits_now = 7
    if $code_end eq 255
      let bits_now = 0
    end
    let first_probe = 1
    while (first_probe eq 1) or (bits_high gt bits_low)
      if first_probe eq 0
        if $code_end eq 0
          let bits_now = floor((bits_low + bits_high)/2)
        else
          let bits_now = floor((bits_low + bits_high + 1)/2)
        end
      end
      let ghz_known = ghz_code0[$&bits_now]
      if $code_end eq 255
        let ghz_known = ghz_code255[$&bits_now]
      end
      if ghz_known lt 0
        alterparam band_bits = $&bits_now
        alterparam code = $code_end
        if $code_end eq 0
          alterparam vgnd_start = $&vgnd_code0
        else
          alterparam vgnd_start = $&vgnd_code255
        end
        reset
        tran 5p 13n 0 20p
        let band_runs = band_runs + 1
        meas tran swing_high max v(q0) from=5n to=13n
        meas tran swing_low min v(q0) from=5n to=13n
        if swing_high - swing_low lt half
          echo "zero: ring does not oscillate at band bits $&bits_now and code $code_end"
          quit 1
        end
        meas tran rise_first when v(q0)=$&half rise=1 td=5n
        meas tran rise_last when v(q0)=$&half rise=3 td=5n
        meas tran vgnd_level avg v(xring.vgnd) from=5n to=13n
        set run_plot = $curplot
        setplot const
        let ghz_known = -1
        let ghz_known = 2/({$run_plot}.rise_last - {$run_plot}.rise_first)/1e9
        if ghz_known le 0
          echo "zero: no frequency at band bits $&bits_now and code $code_end"
          quit 1
        end
        if $code_end eq 0
          let ghz_code0[$&bits_now] = ghz_known
          let vgnd_code0 = {$run_plot}.vgnd_level
        else
          let ghz_code255[$&bits_now] = ghz_known
          let vgnd_code255 = {$run_plot}.vgnd_level
        end
        destroy all
      end
      if first_probe eq 1
        if ($code_end eq 0) and (ghz_known gt target_ghz)
          echo "zero: no band reaches down to $&target_ghz GHz"
          quit 1
        end
        if ($code_end eq 255) and (ghz_known lt target_ghz)
          echo "zero: no band reaches up to $&target_ghz GHz"
          quit 1
        end
        let first_probe = 0
      else
        if $code_end eq 0
          if ghz_known le target_ghz
            let bits_high = bits_now
          else
            let bits_low = bits_now + 1
          end
        else
          if ghz_known ge target_ghz
            let bits_low = bits_now
          else
            let bits_high = bits_now - 1
          end
        end
      end
    end
    if $code_end eq 0
      let fast_bits[$&target_index] = bits_high
    else
      let slow_bits[$&target_index] = bits_low
    end
  end
  if fast_bits[$&target_index] gt slow_bits[$&target_index]
    echo "zero: no band holds $&target_ghz GHz"
    quit 1
  end
  let target_index = target_index + 1
end

* POLARITY TALLY
let polarity_ok = 1
let polarity_cases = 0

* CASES
* N = 8 and 12, each on the fastest and the slowest band that holds it. In
* term mode only N = term_n runs, on its fastest band or on term_band.
let offset_worst = 0
let injection_bias = 0
let detector_bias = 0
let total_runs = band_runs
let target_index = 0
foreach n_ratio $n_list
  foreach slow_end $end_list
    set band_end = fast
    let bits_pick = fast_bits[$&target_index]
    if $slow_end eq 1
      set band_end = slow
      let bits_pick = slow_bits[$&target_index]
    end
    let target_ghz = $n_ratio/10
    if term_band ge 0
      let bits_pick = 7 - term_band
    end
    alterparam band_bits = $&bits_pick
    let band = 7 - bits_pick

* CODE BY SECANT FROM THE BAND ENDS
* A band end not yet run is taken as 1.3 times away, about the DAC's span.
    let code_low = 0
    let ghz_low = ghz_code0[$&bits_pick]
    let vgnd_low = vgnd_code0
    let code_high = 255
    let ghz_high = ghz_code255[$&bits_pick]
    let vgnd_high = vgnd_code255
    if (ghz_low lt 0) and (ghz_high lt 0)
      let ghz_low = target_ghz/1.15
      let ghz_high = target_ghz*1.15
    end
    if ghz_low lt 0
      let ghz_low = ghz_high/1.3
    end
    if ghz_high lt 0
      let ghz_high = ghz_low*1.3
    end
    let code_best = -1
    let ghz_best = 0
    let vgnd_best = vgnd_low
    let secant_runs = 0
    while (secant_runs lt 5) and (abs(ghz_best/target_ghz - 1) gt 0.002) and (code_high - code_low gt 1)
      let code_now = floor(code_low + (target_ghz - ghz_low)*(code_high - code_low)/(ghz_high - ghz_low) + 0.5)
      if code_now le code_low
        let code_now = code_low + 1
      end
      if code_now ge code_high
        let code_now = code_high - 1
      end
      alterparam code = $&code_now
      let vgnd_now = vgnd_low + (vgnd_high - vgnd_low)*(code_now - code_low)/(code_high - code_low)
      alterparam vgnd_start = $&vgnd_now
      reset
      tran 5p 12n 0 20p
      meas tran rise_first when v(q0)=$&half rise=1 td=4n
      meas tran rise_last when v(q0)=$&half rise=6 td=4n
      meas tran vgnd_level avg v(xring.vgnd) from=4n to=12n
      set run_plot = $curplot
      setplot const
      let ghz_now = -1
      let ghz_now = 5/({$run_plot}.rise_last - {$run_plot}.rise_first)/1e9
      if ghz_now le 0
        echo "zero: no frequency at band $&band and code $&code_now"
        quit 1
      end
      let vgnd_now = {$run_plot}.vgnd_level
      destroy all
      let total_runs = total_runs + 1
      if (code_best lt 0) or (abs(ghz_now - target_ghz) lt abs(ghz_best - target_ghz))
        let code_best = code_now
        let ghz_best = ghz_now
        let vgnd_best = vgnd_now
      end
      if ghz_now lt target_ghz
        let code_low = code_now
        let ghz_low = ghz_now
        let vgnd_low = vgnd_now
      else
        let code_high = code_now
        let ghz_high = ghz_now
        let vgnd_high = vgnd_now
      end
      let secant_runs = secant_runs + 1
    end
    if code_best lt 0
      echo "zero: no code run at band $&band"
      quit 1
    end
    alterparam code = $&code_best
    alterparam vgnd_start = $&vgnd_best

* FREE RUN
* One edge at its end times the pulse and pd_clk for the first guesses.
* Every later run of this case has the same start, so its q0 edges before the
* reference edge are these.
    let base_ps = 3500
    let late_edge_ps = 10000
    let read_delay_ps = 3000
    alterparam ref_ps = $&late_edge_ps
    reset
    tran 5p 11.4n 0 10p
    let total_runs = total_runs + 1
    meas tran swing_high max v(q0) from=2.5n to=10n
    meas tran swing_low min v(q0) from=2.5n to=10n
    if swing_high - swing_low lt half
      echo "zero: ring does not oscillate at band $&band and code $&code_best"
      quit 1
    end
    set run_plot = $curplot
    setplot const
    let free_rises = floor(7.2*target_ghz)
    let free = vector(free_rises)*0 - 1
    let idx = 0
    while idx lt free_rises
      let rise_count = idx + 1
      setplot $run_plot
      meas tran rise_time when v(q0)=$&half rise=$&rise_count td=2.5n
      setplot const
      let free[$&idx] = {$run_plot}.rise_time*1e12
      if free[$&idx] le 0
        echo "zero: free run ends early at band $&band"
        quit 1
      end
      let idx = idx + 1
    end
    setplot $run_plot
    meas tran gate_up when v(gate)=$&half rise=1 td=10n
    meas tran gate_down when v(gate)=$&half fall=1 td=10n
    meas tran clock_up when v(pd_clk)=$&half rise=1 td=10n
    meas tran cross_time when v(ph0)=v(ph2) rise=1 td=7n
    meas tran q0_after when v(q0)=$&half rise=1 td=cross_time
    setplot const
    let gate_mid_ps = -1e9
    let clock_ps = -1e9
    let guess_injection = -1e9
    let guess_detector = -1e9
    let gate_mid_ps = ({$run_plot}.gate_up + {$run_plot}.gate_down)*0.5e12 - late_edge_ps
    let clock_ps = {$run_plot}.clock_up*1e12 - late_edge_ps
    let guess_injection = gate_mid_ps + ({$run_plot}.q0_after - {$run_plot}.cross_time)*1e12
    let guess_detector = clock_ps + ({$run_plot}.q0_after - {$run_plot}.cross_time)*1e12
    destroy all
    if (guess_injection lt -1e8) or (guess_detector lt -1e8)
      echo "zero: no pulse or pd_clk edge timed at band $&band"
      quit 1
    end
    let period_ps = (free[free_rises - 1] - free[0])/(free_rises - 1)

* INJECTION ZERO
* The move is read 3 ns after the edge, once the pulse's disturbance is over.
* Every run also gives the sense amplifier's split, early_b minus late_b as
* their sum falls through 1.5 vdd, which is positive for a late ring.
    let split_level = 1.5*supply
    let tried_phase = vector(40)*0
    let tried_moved = vector(40)*0
    let tried_split = vector(40)*0
    let runs = 0
    let next_phase = guess_injection + injection_bias
    let injection_done = 0
    while (injection_done eq 0) and (runs lt 6)
      let edge = free[0] - next_phase - base_ps
      let edge_ps = base_ps + edge - period_ps*floor(edge/period_ps)
      let edge_ps = floor(edge_ps*10 + 0.5)/10
      alterparam ref_ps = $&edge_ps
      reset
      let stop_at = (edge_ps + read_delay_ps + 1300)*1e-12
      let clock_at = (edge_ps - 100)*1e-12
      tran 5p $&stop_at 0 10p
      let split_sum = v(xpd.late_b) + v(xpd.early_b)
      let split_difference = v(xpd.early_b) - v(xpd.late_b)
      meas tran split_time when split_sum=$&split_level fall=1 td=$&clock_at
      meas tran split_value find split_difference at=split_time
      let read_at = (edge_ps + read_delay_ps)*1e-12
      meas tran rise_after when v(q0)=$&half rise=1 td=$&read_at
      set run_plot = $curplot
      setplot const
      let split_now = -1e9
      let rise_ps = -1e9
      let split_now = {$run_plot}.split_value
      let rise_ps = {$run_plot}.rise_after*1e12
      destroy all
      if (split_now lt -1e8) or (rise_ps lt -1e8)
        echo "zero: no split or no ring edge after the pulse at N = $n_ratio, $band_end band"
        quit 1
      end
      let lead = free[0] - edge_ps - guess_injection + period_ps/2
      let tried_phase[$&runs] = guess_injection + lead - period_ps*floor(lead/period_ps) - period_ps/2
      let tried_split[$&runs] = split_now
      let idx = floor((rise_ps - free[0])/period_ps + 0.5)
      if idx ge free_rises
        echo "zero: the ring edge after the pulse lies past the free run"
        quit 1
      end
      let tried_moved[$&runs] = free[$&idx] - rise_ps
      let runs = runs + 1
      let last = runs - 1
      if runs eq 1
        let next_phase = tried_phase[0] - 15*tried_moved[0]/abs(tried_moved[0])
      else
        let previous = runs - 2
        let phase_last = tried_phase[$&last]
        let moved_last = tried_moved[$&last]
        let step_phase = -moved_last*(phase_last - tried_phase[$&previous])/(moved_last - tried_moved[$&previous])
        if abs(step_phase) gt 60
          let step_phase = 60*step_phase/abs(step_phase)
        end
        let next_phase = phase_last + step_phase
        if abs(step_phase) lt 0.3
          let injection_done = 1
        end
      end
    end
    if injection_done eq 0
      echo "zero: the move did not converge to a zero at N = $n_ratio, $band_end band"
      quit 1
    end
    let zero_injection = next_phase

* POLARITY
* On the fastest band of each N the ring runs 30 ps late, then 30 ps early,
* against this case's injection zero. late follows only after refclk falls,
* 5.2 to 5.3 ns after the edge, so a run ends 6 ns after the edge.
* The latch keeps the state the operating point gave it (high at tt, low at
* ss_hot) when set_b or reset_b falls too briefly, so a run gives a figure
* only if exactly one of them fell and the latch holds that side.
* These runs go ahead of the detector zero's, because the next case's secant
* runs keep the last reference edge.
    if ($slow_end eq 0) and (term_n eq 0)
      foreach ring_late 1 0
        set ring_side = early
        if $ring_late eq 1
          set ring_side = late
        end
        let next_phase = zero_injection - 30 + 60*$ring_late
        let edge = free[0] - next_phase - base_ps
        let edge_ps = base_ps + edge - period_ps*floor(edge/period_ps)
        let edge_ps = floor(edge_ps*10 + 0.5)/10
        alterparam ref_ps = $&edge_ps
        reset
* reset drops every save
        save v(refclk) v(late) v(xpd.set_b) v(xpd.reset_b) v(xpd.decision)
        let stop_at = (edge_ps + 6000)*1e-12
        let read_at = (edge_ps + 5800)*1e-12
        let clock_at = (edge_ps - 100)*1e-12
        let fall_after = (edge_ps + 1000)*1e-12
        tran 5p $&stop_at 0 10p
        let total_runs = total_runs + 1
        meas tran refclk_fall when v(refclk)=$&half fall=1 td=$&fall_after
        meas tran late_max max v(late) from=$&read_at to=$&stop_at
        meas tran late_min min v(late) from=$&read_at to=$&stop_at
        meas tran set_min min v(xpd.set_b) from=$&clock_at to=refclk_fall
        meas tran reset_min min v(xpd.reset_b) from=$&clock_at to=refclk_fall
        meas tran held find v(xpd.decision) at=refclk_fall
        set run_plot = $curplot
        setplot const
        let fall_ps = -1e9
        let read_max = -1e9
        let read_min = -1e9
        let set_low = -1e9
        let reset_low = -1e9
        let latch_held = -1e9
        let fall_ps = {$run_plot}.refclk_fall*1e12
        let read_max = {$run_plot}.late_max
        let read_min = {$run_plot}.late_min
        let set_low = {$run_plot}.set_min
        let reset_low = {$run_plot}.reset_min
        let latch_held = {$run_plot}.held
        destroy all
        let decision = -1
        if (fall_ps lt -1e8) or (read_max lt -1e8) or (read_min lt -1e8) or (set_low lt -1e8) or (reset_low lt -1e8) or (latch_held lt -1e8)
          echo "zero: refclk's fall, late or the latch not read at N = $n_ratio, ring $ring_side"
        else
          if fall_ps gt edge_ps + 5450
            echo "zero: refclk falls too close to the read at N = $n_ratio, ring $ring_side"
          else
            let set_fell = set_low lt half
            let reset_fell = reset_low lt half
            let written = 0
            if set_fell and (reset_fell eq 0) and (latch_held gt 0.8*supply)
              let written = 1
            end
            if reset_fell and (set_fell eq 0) and (latch_held lt 0.2*supply)
              let written = 1
            end
            if written eq 0
              echo "zero: no decision at N = $n_ratio, ring $ring_side (set_b down to $&set_low V, reset_b down to $&reset_low V, latch at $&latch_held V)"
            else
              if read_min gt 0.8*supply
                let decision = 1
              end
              if read_max lt 0.2*supply
                let decision = 0
              end
              if decision lt 0
                echo "zero: late between levels ($&read_min to $&read_max V) at N = $n_ratio, ring $ring_side"
              end
            end
          end
        end
        if decision ge 0
          if decision ne $ring_late
            let polarity_ok = 0
          end
          let polarity_cases = polarity_cases + 1
          echo "late_n{$n_ratio}_$ring_side = $&decision"
        end
      end
    end

* DETECTOR ZERO
* The split saturates a few ps from the zero, so it is interpolated only
* once both ends of the bracket are within 0.1 V of balance.
* In term mode the zero is found again with each skew on the detector's pin.
* The injection runs' splits hold at zero skew only, so a skewed search
* starts afresh from the nominal zero with its own bracket and 12 runs.
    set skew_list = ( 0 )
    if term_n gt 0
      set skew_list = ( 0 1 2 )
    end
    foreach skew_pick $skew_list
      let skew_now = 0
      if $skew_pick eq 1
        let skew_now = term_late_v
      end
      if $skew_pick eq 2
        let skew_now = term_early_v
      end
      alterparam skew_v = $&skew_now
      let phase_below = -1e9
      let phase_above = 1e9
      let value_below = 0
      let value_above = 0
      let stride = 8
      if $skew_pick eq 0
        let run_limit = 16
        let next_phase = guess_detector + detector_bias
        let i = 0
        while i lt runs
          if (tried_split[$&i] lt 0) and (tried_phase[$&i] gt phase_below)
            let phase_below = tried_phase[$&i]
            let value_below = tried_split[$&i]
          end
          if (tried_split[$&i] ge 0) and (tried_phase[$&i] lt phase_above)
            let phase_above = tried_phase[$&i]
            let value_above = tried_split[$&i]
          end
          let i = i + 1
        end
      else
        let run_limit = runs + 12
        let next_phase = zero_nominal
      end
      let balanced = 0
      while (phase_above - phase_below gt 1) and (runs lt run_limit) and (balanced eq 0)
        if (phase_below gt -1e8) and (phase_above lt 1e8)
          let next_phase = (phase_below + phase_above)/2
          if (abs(value_below) lt 0.1) and (abs(value_above) lt 0.1)
            let next_phase = phase_below - value_below*(phase_above - phase_below)/(value_above - value_below)
            if (next_phase - phase_below lt 0.25) or (phase_above - next_phase lt 0.25)
              let next_phase = (phase_below + phase_above)/2
            end
          end
        else
          if phase_above lt 1e8
            let next_phase = phase_above - stride
            let stride = 2*stride
          end
          if phase_below gt -1e8
            let next_phase = phase_below + stride
            let stride = 2*stride
          end
        end
        let edge = free[0] - next_phase - base_ps
        let edge_ps = base_ps + edge - period_ps*floor(edge/period_ps)
        let edge_ps = floor(edge_ps*10 + 0.5)/10
        alterparam ref_ps = $&edge_ps
        reset
        let stop_at = (edge_ps + 1500)*1e-12
        let clock_at = (edge_ps - 100)*1e-12
        tran 5p $&stop_at 0 10p
        let split_sum = v(xpd.late_b) + v(xpd.early_b)
        let split_difference = v(xpd.early_b) - v(xpd.late_b)
        meas tran split_time when split_sum=$&split_level fall=1 td=$&clock_at
        meas tran split_value find split_difference at=split_time
        set run_plot = $curplot
        setplot const
        let split_now = -1e9
        let split_now = {$run_plot}.split_value
        destroy all
        if split_now lt -1e8
          echo "zero: no split at N = $n_ratio, $band_end band"
          quit 1
        end
        let lead = free[0] - edge_ps - guess_injection + period_ps/2
        let tried_phase[$&runs] = guess_injection + lead - period_ps*floor(lead/period_ps) - period_ps/2
        let tried_split[$&runs] = split_now
        let runs = runs + 1
        let last = runs - 1
        if abs(tried_split[$&last]) lt 0.005
          let balanced = 1
          let zero_balanced = tried_phase[$&last]
        end
        if (tried_split[$&last] lt 0) and (tried_phase[$&last] gt phase_below)
          let phase_below = tried_phase[$&last]
          let value_below = tried_split[$&last]
        end
        if (tried_split[$&last] ge 0) and (tried_phase[$&last] lt phase_above)
          let phase_above = tried_phase[$&last]
          let value_above = tried_split[$&last]
        end
      end
      if (phase_above - phase_below gt 1) and (balanced eq 0)
        echo "zero: the detector zero is not bracketed within 1 ps at N = $n_ratio, $band_end band, skew $&skew_now V"
        quit 1
      end
      let zero_detector = (phase_below + phase_above)/2
      if (abs(value_below) lt 0.1) and (abs(value_above) lt 0.1)
        let zero_detector = phase_below - value_below*(phase_above - phase_below)/(value_above - value_below)
      end
      if balanced eq 1
        let zero_detector = zero_balanced
      end
      if $skew_pick eq 0
        let zero_nominal = zero_detector
        let term_offset_nominal = zero_detector - zero_injection
      end
      if $skew_pick eq 1
        let term_offset_late = zero_detector - zero_injection
      end
      if $skew_pick eq 2
        let term_offset_early = zero_detector - zero_injection
      end
    end
    alterparam skew_v = 0
    let zero_detector = zero_nominal
    let injection_bias = zero_injection - guess_injection
    let detector_bias = zero_detector - guess_detector
    let total_runs = total_runs + runs

    let offset_now = zero_detector - zero_injection
    echo "band_n{$n_ratio}_$band_end = $&band"
    echo "code_n{$n_ratio}_$band_end = $&code_best"
    echo "f_ghz_n{$n_ratio}_$band_end = $&ghz_best"
    echo "zero_runs_n{$n_ratio}_$band_end = $&runs"
    echo "gate_mid_ps_n{$n_ratio}_$band_end = $&gate_mid_ps"
    echo "clock_ps_n{$n_ratio}_$band_end = $&clock_ps"
    echo "injection_lead_ps_n{$n_ratio}_$band_end = $&zero_injection"
    echo "detector_lead_ps_n{$n_ratio}_$band_end = $&zero_detector"
    echo "offset_ps_n{$n_ratio}_$band_end = $&offset_now"
    if term_n gt 0
      echo "term_band = $&band"
      echo "term_code = $&code_best"
      echo "term_offset_ps = $&term_offset_nominal"
      echo "term_offset_ps_late = $&term_offset_late"
      echo "term_offset_ps_early = $&term_offset_early"
    end
    if abs(offset_now) gt offset_worst
      let offset_worst = abs(offset_now)
    end
  end
  let target_index = target_index + 1
end
if term_n gt 0
  echo "term_runs = $&total_runs"
else
  echo "runs = $&total_runs"
  echo "offset_ps = $&offset_worst"
* A wrong reading fails polarity_ok whatever the other runs gave.
  if (polarity_cases eq 4) or (polarity_ok eq 0)
    echo "polarity_ok = $&polarity_ok"
  else
    echo "zero: late read in $&polarity_cases of 4 polarity runs, so no polarity_ok"
  end
end
.endc

.end
