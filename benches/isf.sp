merilo ring impulse sensitivity and device noise
.include $ROOT/spice/merilo.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vss vss 0 0

* REFERENCE AND ENABLE
* Held low with injection off while the ring free-runs. The reference path's
* own run sets ref_ps and enable.
.param ref_ps=1e6 enable=0
vref ref_src 0 pulse(0 {vdd} {ref_ps*1e-12} 100p 100p 4.9n 10n)
rref ref_src ref_in 100
venable enable_src 0 {vdd*enable}
renable enable_src inj_en 1k

* BAND BITS AND DAC CODE
* Each line comes from a buf_2 in the IP; 1 kohm stands in for its output,
* which moves no figure here by 0.03 ps.
* The blocks bench sets the band and code that its inject run found for 1.0 GHz.
.param band_bits=2 code=168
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
.ic v(ph0)=0.3 v(xring.vgnd)=0.6

* BLOCKS AS IN THE IP
xpulse ref_in inj_en b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss ring_osc
xpd pd_clk ph2 ph0 refclk late vdd vss phase_detector
xout q0 clk_out vdd vss output_buffer
cspine clk_out vss 0.5p
xwires gate vcas itune ph0 ph2 q0 q1 pd_clk refclk divclk late inj_en b0 b1 b2 d0 d1 d2 d3
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss vss vss vss merilo_wires
cdivider q1 vss 10f
rdivclk divclk vss 1meg

* CHARGE KICKS
* Bench probes only, one on each ring node, off until the kicked run.
ikick0 vss ph0 pwl(0 0 1 0)
ikick1 vss xring.ph1 pwl(0 0 1 0)
ikick2 vss ph2 pwl(0 0 1 0)

* NODE HOLDS
* Each ring node and the virtual ground can be held at a voltage read from
* the free run. The resistors are noiseless, so the voltage across one is the
* noise current that the held node takes, at 1 V/A. They are open (1 Tohm)
* in every transient.
rhold0 ph0 hold0 1e12 noisy=0
rhold1 xring.ph1 hold1 1e12 noisy=0
rhold2 ph2 hold2 1e12 noisy=0
rholdg xring.vgnd holdg 1e12 noisy=0
vhold0 hold0 0 0
vhold1 hold1 0 0
vhold2 hold2 0 0
vholdg holdg 0 0

* NOISE INPUT
* .noise needs an input source with an AC value; this one drives nothing.
vnoise noise_in 0 0 ac 1
rnoise noise_in 0 1k noisy=0

* SOLVER
* KLU runs the transients, chosen by a card because the control block's
* resets drop an option set there. KLU breaks .noise, so each group of noise
* runs sets the sparse solver again after the last reset.
.option klu

.control
set num_threads=1
option method=trap
let half = @vdd[dc]/2

* PERIOD
* A first run gives the period and a ph0 rise, which set the free run's length.
save v(ph0)
tran 10p 16n 0 10p
meas tran first_rise when v(ph0)=$&half rise=1 td=10n
meas tran last_rise when v(ph0)=$&half rise=5 td=10n
let period = (last_rise - first_rise)/4
if period le 0
  echo "isf: the ring does not oscillate"
  quit 1
end
set run_plot = $curplot
setplot const
let period = {$run_plot}.period
let first_rise = {$run_plot}.first_rise
destroy all

* FREE RUN
* Kicks start 12 periods after the first rise, and the run goes 8 periods past
* the last one's read.
let per_node = 12
let spacing = 4
let kicks = 3*per_node
let start = first_rise + 12*period
let rises = kicks*spacing + 7
let from = start - 6*period
let stop = start + (kicks*spacing + 8)*period
reset
save v(ph0) v(xring.ph1) v(ph2) v(xring.vgnd)
tran 10p $&stop 0 10p
set run_plot = $curplot
let rise_times = vector(rises)
let i = 0
while i lt rises
  let count = i + 1
  let crossing = 0
  meas tran crossing when v(ph0)=$&half rise=$&count td=$&from
  let rise_times[i] = crossing
  let i = i + 1
end

* CYCLE POINTS
* The free run's node voltages at 12 even points of its last whole period,
* the first on the ph0 rise.
let cycle_points = 12
let point_v = vector(4*cycle_points)
let last_period = rise_times[rises - 2] - rise_times[rises - 3]
let m = 0
while m lt cycle_points
  let at = rise_times[rises - 3] + m/cycle_points*last_period
  meas tran level0 find v(ph0) at=$&at
  meas tran level1 find v(xring.ph1) at=$&at
  meas tran level2 find v(ph2) at=$&at
  meas tran levelg find v(xring.vgnd) at=$&at
  let point_v[4*m] = level0
  let point_v[4*m + 1] = level1
  let point_v[4*m + 2] = level2
  let point_v[4*m + 3] = levelg
  let m = m + 1
end
meas tran vgnd_mean avg v(xring.vgnd) from=$&from to=$&stop
setplot const
let rise_0 = {$run_plot}.rise_times
let cycle_points = {$run_plot}.cycle_points
let point_v = {$run_plot}.point_v
let vgnd_mean = {$run_plot}.vgnd_mean
destroy all
if rise_0[rises - 1] le rise_0[rises - 2]
  echo "isf: too few ph0 rises in the free run"
  quit 1
end

* KICK PLAN
* Kick j goes to node j mod 3 in the free run's cycle 6 + 4j, so each move has
* settled to a few percent before the next. Per node, 10 kicks take phases
* spread by the golden ratio. The node's fourth kick repeats the third one's
* phase and its fifth gives that phase twice the charge, close enough in time
* that the moves of the kicks between shift the phase by under 0.02 of a
* cycle. Each kick is a 20 ps triangle.
let charge_fc = 2
let width = 20e-12
let kick_at = vector(kicks)
let kick_fc = vector(kicks)
let j = 0
while j lt kicks
  let slot = floor(j/3)
  let phase_slot = slot - 2*(slot ge 5) - (slot eq 3) - 2*(slot eq 4)
  let weight = 1 + (slot eq 4)
  let fraction = 0.1 + phase_slot*0.618034 - floor(0.1 + phase_slot*0.618034)
  let cycle = 6 + j*spacing
  let next = cycle + 1
  let kick_at[j] = rise_0[cycle] + fraction*(rise_0[next] - rise_0[cycle])
  let kick_fc[j] = charge_fc*weight
  let j = j + 1
end
let points = 3*per_node + 2
foreach node 0 1 2
  let shape_{$node} = vector(2*points)*0
  let shape_{$node}[2*points - 2] = stop + 1e-9
  let i = 0
  while i lt per_node
    let j = 3*i + $node
    let base = 2 + 6*i
    let peak = kick_fc[j]*1e-15/(width/2)
    let shape_{$node}[base] = kick_at[j] - width/2
    let shape_{$node}[base + 2] = kick_at[j]
    let shape_{$node}[base + 3] = peak
    let shape_{$node}[base + 4] = kick_at[j] + width/2
    let i = i + 1
  end
end

* KICKED RUN
* It differs from the free run only by the kicks and the time points that
* their corners force. ph0 rises from 6 periods before the first kick on are
* compared.
reset
foreach node 0 1 2
  alter @ikick{$node}[pwl] = shape_{$node}
end
save v(ph0)
tran 10p $&stop 0 10p
set run_plot = $curplot
let rise_times = vector(rises)
let i = 0
while i lt rises
  let count = i + 1
  let crossing = 0
  meas tran crossing when v(ph0)=$&half rise=$&count td=$&from
  let rise_times[i] = crossing
  let i = i + 1
end
setplot const
let rise_1 = {$run_plot}.rise_times
destroy all
foreach node 0 1 2
  alter @ikick{$node}[pwl] = [ 0 0 1 0 ]
end

* NOISE AT THE CYCLE POINTS
* The ring is frozen at each point by holding its three nodes and the virtual
* ground. Each node's noise current is read at 10 kHz, where flicker rules,
* and at 1 GHz, where it is white.
option sparse
delete all
alter rhold0 = 1
alter rhold1 = 1
alter rhold2 = 1
alter rholdg = 1
let noise_low = vector(3*cycle_points)*0
let noise_high = vector(3*cycle_points)*0
let m = 0
while m lt cycle_points
  alter vhold0 dc = point_v[4*m]
  alter vhold1 dc = point_v[4*m + 1]
  alter vhold2 dc = point_v[4*m + 2]
  alter vholdg dc = point_v[4*m + 3]
  foreach node 0 1 2
    if $node = 1
      noise v(xring.ph1, hold1) vnoise dec 1 1e4 1e9
    else
      noise v(ph{$node}, hold{$node}) vnoise dec 1 1e4 1e9
    end
    setplot previous
    let noise_low[3*m + $node] = onoise_spectrum[0]^2
    let noise_high[3*m + $node] = onoise_spectrum[5]^2
    setplot const
    destroy all
  end
  let m = m + 1
end

* TAIL AND DAC
* With every ring node held low no ring NMOS conducts, so the virtual
* ground's hold takes the tail current and its noise, which carries the DAC's
* and the bias's.
alter vhold0 dc = 0
alter vhold1 dc = 0
alter vhold2 dc = 0
alter vholdg dc = vgnd_mean
let tail_noise = vector(7)*0
noise v(xring.vgnd, holdg) vnoise dec 1 1e4 1e9
setplot previous
let decade = 0
while decade lt 6
  let tail_noise[decade] = onoise_spectrum[decade]^2
  let decade = decade + 1
end
setplot const
destroy all
op
let tail_noise[6] = 0 - i(vholdg)*1e6
setplot const
destroy all
let tail_ua = tail_noise[6]

* REFERENCE PATH
* The slopes of refclk and of the switch gate at their rising mid-swing
* crossings, from one reference edge with injection on, and the noise of each
* node at the operating point just before that edge.
let slopes = vector(2)*0
alterparam ref_ps = 2000
alterparam enable = 1
reset
save v(refclk) v(gate)
tran 5p 3.5n 0 5p
let low_level = 0.8*half
let high_level = 1.2*half
let slot = 0
foreach node refclk gate
  let crossing_low = 0
  let crossing_high = 0
  meas tran crossing_low when v({$node})=$&low_level rise=1 td=1.9n
  meas tran crossing_high when v({$node})=$&high_level rise=1 td=1.9n
  if crossing_high gt crossing_low
    let slopes[slot] = (high_level - low_level)/(crossing_high - crossing_low)*1e-12
  end
  let slot = slot + 1
end
setplot const
destroy all
delete all
let refclk_v_per_ps = slopes[0]
let gate_v_per_ps = slopes[1]
if (refclk_v_per_ps le 0) or (gate_v_per_ps le 0)
  echo "isf: no rising refclk or switch gate edge"
  quit 1
end
option sparse
let path_noise = vector(4)*0
let slot = 0
foreach node refclk gate
  noise v({$node}) vnoise dec 10 1e4 1e11
  let path_noise[slot + 1] = onoise_total^2
  setplot previous
  let path_noise[slot] = onoise_spectrum[0]^2
  setplot const
  destroy all
  let slot = slot + 2
end
let refclk_low = path_noise[0]
let refclk_total = path_noise[1]
let gate_low = path_noise[2]
let gate_total = path_noise[3]

* KICKS AND RISES
let period_ps = (rise_0[rises - 1] - rise_0[0])/(rises - 1)*1e12
let f_ghz = 1e3/period_ps
echo "period_ps = $&period_ps"
echo "f_ghz = $&f_ghz"
echo "kicks = $&kicks"
echo "rises = $&rises"
let j = 0
while j lt kicks
  let node_now = j % 3
  let at_ps = kick_at[j]*1e12
  let fc_now = kick_fc[j]
  echo "kick_node_$&j = $&node_now"
  echo "kick_fc_$&j = $&fc_now"
  echo "kick_ps_$&j = $&at_ps"
  let j = j + 1
end
* A rise time to six digits resolves 1 ps, so the runs' difference at each
* rise is printed on its own.
let i = 0
while i lt rises
  let kicked_ps = rise_1[i]*1e12
  let apart_ps = (rise_0[i] - rise_1[i])*1e12
  echo "kicked_rise_ps_$&i = $&kicked_ps"
  echo "apart_ps_$&i = $&apart_ps"
  let i = i + 1
end

* NOISE FIGURES
* Densities in A^2/Hz for the ring nodes and the tail (at 10 kHz to 1 GHz, a
* point a decade), V^2/Hz and V^2 for the reference path.
echo "cycle_points = $&cycle_points"
let m = 0
while m lt cycle_points
  foreach node 0 1 2
    let low_now = noise_low[3*m + $node]
    let high_now = noise_high[3*m + $node]
    echo "noise_low_ph{$node}_$&m = $&low_now"
    echo "noise_high_ph{$node}_$&m = $&high_now"
  end
  let m = m + 1
end
echo "tail_ua = $&tail_ua"
let decade = 0
while decade lt 6
  let tail_now = tail_noise[decade]
  echo "tail_noise_$&decade = $&tail_now"
  let decade = decade + 1
end
echo "refclk_v_per_ps = $&refclk_v_per_ps"
echo "refclk_low = $&refclk_low"
echo "refclk_total = $&refclk_total"
echo "gate_v_per_ps = $&gate_v_per_ps"
echo "gate_low = $&gate_low"
echo "gate_total = $&gate_total"
.endc

.end
