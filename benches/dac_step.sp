tune_dac code step on the injection-locked ring

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE
.param ref_first=1 ref_period=10n
vref ref_src 0 pulse(0 {vdd} {ref_first} 50p 50p {ref_period/2} {ref_period})
rref ref_src ref_in 100
venable enable_src 0 {vdd}
renable enable_src inj_en 1k

* BAND BITS
* Each bit comes from a buf_2 in the loop; 1 kohm stands in for its output.
.param band_bits=0
vb0 b0_src 0 {vdd*(band_bits%2)}
vb1 b1_src 0 {vdd*(floor(band_bits/2)%2)}
vb2 b2_src 0 {vdd*(floor(band_bits/4)%2)}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k

* DAC CODE
* Every bit and segment line moves from code_low to code_high at step_up and
* back at step_down, with 50 ps edges, as the logic's flops and buffers move
* them together just after refclk.
.param code_low=128 code_high=128 step_up=1 step_down=2 edge=50p
.func line_bit(code, weight) {vdd*(floor(code/weight)%2)}
.func line_segment(code, segment) {vdd*(floor(code/16) >= segment)}
vd0 d0_src 0 pwl(0 {line_bit(code_low, 1)} {step_up} {line_bit(code_low, 1)} {step_up+edge} {line_bit(code_high, 1)} {step_down} {line_bit(code_high, 1)} {step_down+edge} {line_bit(code_low, 1)})
vd1 d1_src 0 pwl(0 {line_bit(code_low, 2)} {step_up} {line_bit(code_low, 2)} {step_up+edge} {line_bit(code_high, 2)} {step_down} {line_bit(code_high, 2)} {step_down+edge} {line_bit(code_low, 2)})
vd2 d2_src 0 pwl(0 {line_bit(code_low, 4)} {step_up} {line_bit(code_low, 4)} {step_up+edge} {line_bit(code_high, 4)} {step_down} {line_bit(code_high, 4)} {step_down+edge} {line_bit(code_low, 4)})
vd3 d3_src 0 pwl(0 {line_bit(code_low, 8)} {step_up} {line_bit(code_low, 8)} {step_up+edge} {line_bit(code_high, 8)} {step_down} {line_bit(code_high, 8)} {step_down+edge} {line_bit(code_low, 8)})
vs1 s1_src 0 pwl(0 {line_segment(code_low, 1)} {step_up} {line_segment(code_low, 1)} {step_up+edge} {line_segment(code_high, 1)} {step_down} {line_segment(code_high, 1)} {step_down+edge} {line_segment(code_low, 1)})
vs2 s2_src 0 pwl(0 {line_segment(code_low, 2)} {step_up} {line_segment(code_low, 2)} {step_up+edge} {line_segment(code_high, 2)} {step_down} {line_segment(code_high, 2)} {step_down+edge} {line_segment(code_low, 2)})
vs3 s3_src 0 pwl(0 {line_segment(code_low, 3)} {step_up} {line_segment(code_low, 3)} {step_up+edge} {line_segment(code_high, 3)} {step_down} {line_segment(code_high, 3)} {step_down+edge} {line_segment(code_low, 3)})
vs4 s4_src 0 pwl(0 {line_segment(code_low, 4)} {step_up} {line_segment(code_low, 4)} {step_up+edge} {line_segment(code_high, 4)} {step_down} {line_segment(code_high, 4)} {step_down+edge} {line_segment(code_low, 4)})
vs5 s5_src 0 pwl(0 {line_segment(code_low, 5)} {step_up} {line_segment(code_low, 5)} {step_up+edge} {line_segment(code_high, 5)} {step_down} {line_segment(code_high, 5)} {step_down+edge} {line_segment(code_low, 5)})
vs6 s6_src 0 pwl(0 {line_segment(code_low, 6)} {step_up} {line_segment(code_low, 6)} {step_up+edge} {line_segment(code_high, 6)} {step_down} {line_segment(code_high, 6)} {step_down+edge} {line_segment(code_low, 6)})
vs7 s7_src 0 pwl(0 {line_segment(code_low, 7)} {step_up} {line_segment(code_low, 7)} {step_up+edge} {line_segment(code_high, 7)} {step_down} {line_segment(code_high, 7)} {step_down+edge} {line_segment(code_low, 7)})
vs8 s8_src 0 pwl(0 {line_segment(code_low, 8)} {step_up} {line_segment(code_low, 8)} {step_up+edge} {line_segment(code_high, 8)} {step_down} {line_segment(code_high, 8)} {step_down+edge} {line_segment(code_low, 8)})
vs9 s9_src 0 pwl(0 {line_segment(code_low, 9)} {step_up} {line_segment(code_low, 9)} {step_up+edge} {line_segment(code_high, 9)} {step_down} {line_segment(code_high, 9)} {step_down+edge} {line_segment(code_low, 9)})
vs10 s10_src 0 pwl(0 {line_segment(code_low, 10)} {step_up} {line_segment(code_low, 10)} {step_up+edge} {line_segment(code_high, 10)} {step_down} {line_segment(code_high, 10)} {step_down+edge} {line_segment(code_low, 10)})
vs11 s11_src 0 pwl(0 {line_segment(code_low, 11)} {step_up} {line_segment(code_low, 11)} {step_up+edge} {line_segment(code_high, 11)} {step_down} {line_segment(code_high, 11)} {step_down+edge} {line_segment(code_low, 11)})
vs12 s12_src 0 pwl(0 {line_segment(code_low, 12)} {step_up} {line_segment(code_low, 12)} {step_up+edge} {line_segment(code_high, 12)} {step_down} {line_segment(code_high, 12)} {step_down+edge} {line_segment(code_low, 12)})
vs13 s13_src 0 pwl(0 {line_segment(code_low, 13)} {step_up} {line_segment(code_low, 13)} {step_up+edge} {line_segment(code_high, 13)} {step_down} {line_segment(code_high, 13)} {step_down+edge} {line_segment(code_low, 13)})
vs14 s14_src 0 pwl(0 {line_segment(code_low, 14)} {step_up} {line_segment(code_low, 14)} {step_up+edge} {line_segment(code_high, 14)} {step_down} {line_segment(code_high, 14)} {step_down+edge} {line_segment(code_low, 14)})
vs15 s15_src 0 pwl(0 {line_segment(code_low, 15)} {step_up} {line_segment(code_low, 15)} {step_up+edge} {line_segment(code_high, 15)} {step_down} {line_segment(code_high, 15)} {step_down+edge} {line_segment(code_low, 15)})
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
* Each run starts with vgnd where the last free run at this band settled.
.param vgnd_start=0.6
.ic v(ph0)=0.3 v(xring.vgnd)={vgnd_start}

xpulse ref_in inj_en b0 b1 b2 itune vcas gate pd_clk refclk vdd vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vdd vdd vss ring_osc

* WIRES AND NEXT-STAGE LOADS
citune itune vss 10f $ wire between the DAC and the ring
cpd_clk pd_clk vss 15f $ StrongARM clock input
crefclk refclk vss 25f $ adc bridge, flip-flop clocks, retclk
cq0 q0 vss 6f $ output_buffer input
cq1 q1 vss 10f $ divider clock gates
cdet0 ph0 vss 3f $ detector input
cdet2 ph2 vss 3f $ detector input

* SOLVER
* KLU is chosen by a card, because the control block's resets drop an option
* set there.
.option klu

.control
set num_threads=1
option method=trap
let half = @vdd[dc]/2
let target_ghz = 1.0

* BAND AT CODE 128
* Band bits add capacitance, so the frequency falls as band_bits rises. A
* bisection brackets the target between two neighbouring bands, and the band
* with the target nearer its code-128 frequency is kept. Search runs take a
* 20 ps step.
let ghz_at_bits = vector(8)*0 - 1
let vgnd_at_bits = vector(8)*0 + 0.6
let bits_low = 0
let bits_high = 7
let ends_done = 0
let vgnd_now = 0.6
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
    save v(q0) v(xring.vgnd)
    tran 20p 11n 0 20p
    let rise_first = -1
    let rise_last = -1
    meas tran rise_first when v(q0)=$&half rise=1 td=4n
    meas tran rise_last when v(q0)=$&half rise=4 td=4n
    meas tran vgnd_level avg v(xring.vgnd) from=4n to=11n
    set run_plot = $curplot
    setplot const
    let rise_span = {$run_plot}.rise_last - {$run_plot}.rise_first
    let ghz_now = -1
    if rise_span gt 0
      let ghz_now = 3/rise_span/1e9
    end
    if ghz_now le 0
      echo "dac_step: the ring does not oscillate at band bits $&bits_now and code 128"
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
echo "band = $&band"

* STEPS
* Cycle k runs from pulse k to pulse k + 1. Its span is the free-running
* time from the first q0 rise after the pulse to the last one before the next
* pulse. A step comes on edge up_cycle and goes back on edge down_cycle. The
* settled levels are the two cycles before a step and the two from the second
* after it, and their difference is the step's steady share.
let cycles = 12
let up_cycle = 4
let down_cycle = 8
let departure = vector(4)
let share = vector(4)
let drift_run = vector(2)
let pair = 0
foreach code_low 127 119
  let code_high = $code_low + 1

  * FREE RUN AT THE LOWER CODE
  * One reference edge after the periods are read gives the delays from the
  * edge to refclk and to the switch gate.
  alterparam code_low = $code_low
  alterparam code_high = $code_low
  alterparam vgnd_start = $&vgnd_best
  alterparam ref_first = 11n
  alterparam ref_period = 1u
  reset
  save v(q0) v(ph0) v(ph2) v(gate) v(refclk) v(xring.vgnd)
  tran 10p 11.8n 0 10p
  let rise_first = -1
  let rise_last = -1
  meas tran rise_first when v(q0)=$&half rise=1 td=3n
  meas tran rise_last when v(q0)=$&half rise=7 td=3n
  let gate_rise = -1
  let refclk_rise = -1
  meas tran gate_rise when v(gate)=$&half rise=1 td=11n
  meas tran refclk_rise when v(refclk)=$&half rise=1 td=11n
  let crossing = -1
  meas tran crossing when v(ph0)=v(ph2) rise=1 td=4n
  meas tran vgnd_level avg v(xring.vgnd) from=3n to=11n
  set run_plot = $curplot
  setplot const
  let free_period = ({$run_plot}.rise_last - {$run_plot}.rise_first)/6
  let gate_delay = {$run_plot}.gate_rise - 11.025e-9
  let refclk_delay = {$run_plot}.refclk_rise - 11.025e-9
  let first_crossing = {$run_plot}.crossing
  let vgnd_best = {$run_plot}.vgnd_level
  destroy all
  if (free_period le 0) or (gate_delay le 0) or (refclk_delay le 0) or (first_crossing le 4e-9)
    echo "dac_step: no free-running period or pulse delays at code $code_low"
    quit 1
  end

  * LOCKED RUN
  * The reference period is ten free periods less half a nominal LSB (0.12 %
  * of f), which puts it between the two codes. The first pulse's gate rises
  * on a free-running injection crossing. The code lines start to move 10 ps
  * after refclk, the logic's bridge and flop delay.
  let ref_period = 10*free_period*(1 - 0.0006)
  let ref_first = first_crossing - gate_delay - 0.025e-9
  let up_at = ref_first + up_cycle*ref_period + refclk_delay + 10e-12
  let down_at = ref_first + down_cycle*ref_period + refclk_delay + 10e-12
  let stop_at = ref_first + cycles*ref_period + gate_delay + free_period
  alterparam code_high = $&code_high
  alterparam ref_first = $&ref_first
  alterparam ref_period = $&ref_period
  alterparam step_up = $&up_at
  alterparam step_down = $&down_at
  reset
  save v(q0) v(gate)
  tran 10p $&stop_at 0 10p
  set run_plot = $curplot

  * SPANS
  * Every span must hold the same whole number of free periods, or the ring
  * slipped and the run gives no figure.
  let span_run = vector(cycles)*0 - 1
  let periods_run = vector(cycles)*0 - 1
  let k = 0
  while k lt cycles
    let edge_at = ref_first + k*ref_period
    let next_at = edge_at + ref_period
    let gate_off = -1
    let gate_next = -1
    meas tran gate_off when v(gate)=$&half fall=1 td=$&edge_at
    meas tran gate_next when v(gate)=$&half rise=1 td=$&next_at
    let first_rise = -1
    if (gate_off gt edge_at) and (gate_off lt next_at)
      meas tran first_rise when v(q0)=$&half rise=1 td=$&gate_off
    end
    let last_rise = -1
    if (gate_next gt next_at) and (gate_next lt next_at + ref_period/2)
      let look_from = gate_next - 1.5*free_period
      let rise_a = -1
      let rise_b = -1
      meas tran rise_a when v(q0)=$&half rise=1 td=$&look_from
      meas tran rise_b when v(q0)=$&half rise=2 td=$&look_from
      let last_rise = rise_a
      if (rise_b gt rise_a) and (rise_b lt gate_next)
        let last_rise = rise_b
      end
    end
    if (first_rise gt gate_off) and (last_rise gt first_rise) and (last_rise lt gate_next)
      let span_run[$&k] = (last_rise - first_rise)*1e12
      let periods_run[$&k] = floor((last_rise - first_rise)/free_period + 0.5)
    end
    let k = k + 1
  end
  setplot const
  let span = {$run_plot}.span_run
  let periods = {$run_plot}.periods_run
  destroy all
  if (vecmin(span) le 0) or (vecmin(periods) lt 1) or (vecmax(periods) ne vecmin(periods))
    echo "dac_step: the ring lost lock or an edge was missed at codes $code_low and $&code_high"
    print span periods
    quit 1
  end

  * DEPARTURES
  * The old code's cycles before the up step and after the down step give the
  * ring's slow drift as the lock settles, which is taken out of every level.
  * Levels are read at their cycle, two cycles apart from a step's start.
  let old_before = (span[up_cycle - 2] + span[up_cycle - 1])/2
  let new_level = (span[up_cycle + 2] + span[up_cycle + 3])/2
  let old_after = (span[down_cycle + 2] + span[down_cycle + 3])/2
  let drift = (old_after - old_before)/(down_cycle - up_cycle + 4)
  let drift_run[pair] = drift
  foreach step 0 1
    let at = up_cycle + $step*(down_cycle - up_cycle)
    if $step = 0
      let settled = new_level
      let steady = new_level - old_before - 4*drift
    else
      let settled = old_after
      let steady = old_after - new_level - 4*drift
    end
    let first_move = span[at] - settled + 2.5*drift
    let second_move = span[at + 1] - settled + 1.5*drift
    let move = first_move
    if abs(second_move) gt abs(first_move)
      let move = second_move
    end
    let slot = 2*pair + $step
    let departure[slot] = move
    let share[slot] = abs(steady)
  end
  let pair = pair + 1
end

* FIGURES
* Departures are positive where the step cycle ran slower than the share.
let kick_up_major_ps = departure[0]
let kick_down_major_ps = departure[1]
let kick_up_minor_ps = departure[2]
let kick_down_minor_ps = departure[3]
let kick_ps = vecmax(abs(departure))
let lsb_share_ps = mean(share)
let drift_ps = vecmax(abs(drift_run))
echo "kick_up_major_ps = $&kick_up_major_ps"
echo "kick_down_major_ps = $&kick_down_major_ps"
echo "kick_up_minor_ps = $&kick_up_minor_ps"
echo "kick_down_minor_ps = $&kick_down_minor_ps"
echo "lsb_share_ps = $&lsb_share_ps"
echo "drift_ps = $&drift_ps"
echo "kick_ps = $&kick_ps"
.endc
.end
