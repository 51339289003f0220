ring_osc band and code bench
* FIXTURES
* The DAC and the pulse driver around the ring. Where they are listed cells
* (signoff/merilo.toml) signoff hands over its own netlists and drops these
* copies; signoff/ring_osc.toml lists the ring alone and keeps them.
.include $ROOT/spice/pulse_gen.spice
.include $ROOT/spice/tune_dac.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr_dc 0 {vdd}
vddr_step vddr vddr_dc pwl(0 0 1 0) $ stepped in the ring supply section
vdac vdd_dac 0 {vdd}
vss vss 0 0

* BAND BITS
* Each bit comes from a buf_2 in the loop; 1 kohm stands in for its output.
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k

* DAC CODE
vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vs1 s1_src 0 0
vs2 s2_src 0 0
vs3 s3_src 0 0
vs4 s4_src 0 0
vs5 s5_src 0 0
vs6 s6_src 0 0
vs7 s7_src 0 0
vs8 s8_src 0 0
vs9 s9_src 0 0
vs10 s10_src 0 0
vs11 s11_src 0 0
vs12 s12_src 0 0
vs13 s13_src 0 0
vs14 s14_src 0 0
vs15 s15_src 0 0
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

* REFERENCE HELD LOW, INJECTION OFF
vref ref_src 0 0
rref ref_src ref_in 100

xpulse ref_in vss b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd_dac vss tune_dac
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss ring_osc
citune itune vss 10f $ wire between the DAC and the ring

* NEXT-STAGE LOADS
cq0 q0 vss 6f $ output_buffer input
cq1 q1 vss 10f $ divider clock gates
cdet0 ph0 vss 3f $ detector input
cdet2 ph2 vss 3f $ detector input
cpd_clk pd_clk vss 15f $ StrongARM clock input

* TEMPERATURE PROBE
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

* START
* The operating point is taken with ph0 held low and the virtual ground held
* mid-range, so the ring starts at full swing with its tail and DAC already
* biased. vgnd then moves by up to 0.2 V, and the periods are good to 0.1%
* after 5 ns.
.ic v(ph0)=0 v(xring.vgnd)=0.5

.control
set num_threads=1
option klu

* SUPPLY AND TEMPERATURE
op
let supply_op = v(vdd)
let half_op = supply_op/2
let temperature_op = v(temperature)
set supply = $&supply_op
set half = $&half_op
set corner_temp = $&temperature_op
destroy all

* BANDS AT BOTH CODE ENDS AND MID-CODE
* Band B has b = 7 - B, so band 7 has every capacitor off. A band's overlap
* with the next faster one is taken once its top is known. A run that gives
* no period is named, and the range figures are then not printed.
* Each run stops 5.5 estimated periods after 5 ns, which covers the fifth q1
* rise. A code's estimate is the slower code before it in the same band, and
* code 0's is the band above scaled by the last band-to-band ratio (at least
* 1.25). A run that still ends before its fifth rise is repeated to 19 ns, so
* a point fails only where a 19 ns run would. Band 3, whose currents and
* levels are printed, still runs to 19 ns and averages from 5 to 19 ns,
* because its tail current is still settling there and four whole periods
* read it 0.2% high.
set overlap = 1e3
set failed = 0
set f_min = 1e3
set f_max = 0
set previous_low = 0
let full_stop = 19e-9
set period_estimate = 0
set low_period = 0
set band_ratio = 1.25
save v(q1) v(ph0) v(xring.vgnd) i(vddr) i(vdd)
foreach band 7 6 5 4 3 2 1 0
  let bits = 7 - $band
  let bit2 = floor(bits/4)
  let bit1 = floor(bits/2) - 2*bit2
  let bit0 = bits - 2*floor(bits/2)
  alter vb0 dc = $&bit0*$supply
  alter vb1 dc = $&bit1*$supply
  alter vb2 dc = $&bit2*$supply
  foreach code 0 128 255
    let code_bits = $code
    let index = 0
    while index < 4
      let level = (floor(code_bits/2^index) - 2*floor(code_bits/2^(index + 1)))*$supply
      set source = "vd$&index"
      alter $source dc = $&level
      let index = index + 1
    end
    let segment = 1
    while segment < 16
      let level = (floor(code_bits/16) ge segment)*$supply
      set source = "vs$&segment"
      alter $source dc = $&level
      let segment = segment + 1
    end

    * RUN LENGTH
    if $code = 0
      let estimate = $low_period*$band_ratio
      set period_estimate = $&estimate
    end
    let run_stop = full_stop
    if $period_estimate > 0
      if $band ne 3
        let run_stop = 5e-9 + 5.5*$period_estimate
      end
    end
    if run_stop > full_stop
      let run_stop = full_stop
    end
    * A stop time printed to ten digits can leave a last step of 1e-23 s, which
    * ngspice aborts as too small, so every computed stop sits on a 10 ps grid.
    let run_stop = ceil(run_stop*1e11 - 0.001)*1e-11
    tran 5p $&run_stop 0 10p
    let start = 0
    let stop = 0
    meas tran start when v(q1)=$half rise=1 td=5n
    meas tran stop when v(q1)=$half rise=5 td=5n
    if stop le start
      if run_stop < full_stop
        destroy all
        tran 5p 19n 0 10p
        let start = 0
        let stop = 0
        meas tran start when v(q1)=$half rise=1 td=5n
        meas tran stop when v(q1)=$half rise=5 td=5n
      end
    end

    if stop > start
      let freq = 4/(stop - start)/1e9
      let period = (stop - start)/4
    else
      let freq = -1
      let period = 0
      set failed = 1
      echo "ring: no oscillation at band $band (b = $&bit2$&bit1$&bit0), code $code, $supply V, $corner_temp C"
    end
    set period_estimate = $&period
    if $code = 0
      if $low_period > 0
        if period > 0
          let ratio = period/$low_period
          if ratio < 1.25
            let ratio = 1.25
          end
          set band_ratio = $&ratio
        end
      end
      set low_period = $&period
    end
    if freq > 0
      if $code = 0
        echo "f_low_ghz_band$band = $&freq"
      end
      if $code = 128
        echo "f_mid_ghz_band$band = $&freq"
      end
      if $code = 255
        echo "f_high_ghz_band$band = $&freq"
      end
    end
    if $code = 0
      set low = $&freq
    end
    if $code = 255
      if freq > $f_max
        set f_max = $&freq
      end
      if $low < $f_min
        set f_min = $low
      end
      if $band < 7
        let pair_overlap = ($&freq - $previous_low)/$previous_low*100
        if pair_overlap < $overlap
          set overlap = $&pair_overlap
        end
      end
      set previous_low = $low
    end
    if $band = 3
      if freq > 0
        meas tran ring_current avg i(vddr) from=5n to=19n
        let tail_ua = -ring_current*1e6
        echo "tail_ua_code$code = $&tail_ua"
      end
      if $code = 0
        set band3_low = $&freq
      end
      if $code = 128
        set band3_mid = $&freq
        if freq > 0
          meas tran bias_current avg i(vdd) from=5n to=19n
          meas tran vgnd_avg avg v(xring.vgnd) from=5n to=19n
          meas tran swing_low min v(ph0) from=5n to=19n
          meas tran swing_high max v(ph0) from=5n to=19n
          let f_mid_ghz = freq
          let stage_delay_ps = 1e3/(6*freq)
          let ring_power_mw = -(ring_current + bias_current)*$supply*1e3
          let swing_v = swing_high - swing_low
          echo "f_mid_ghz = $&f_mid_ghz"
          echo "stage_delay_ps = $&stage_delay_ps"
          echo "ring_power_mw = $&ring_power_mw"
          let virtual_ground_v = vgnd_avg
          echo "virtual_ground_v = $&virtual_ground_v"
          echo "swing_low_v = $&swing_low"
          echo "swing_v = $&swing_v"
        end
      end
      if $code = 255
        let span = $&freq/$band3_low
        set dac_span = $&span
      end
    end
    destroy all
  end
end

* RANGE AND OVERLAP
if $failed = 0
  echo "f_min_ghz = $f_min"
  echo "f_max_ghz = $f_max"
  echo "overlap_pct = $overlap"
  echo "dac_span = $dac_span"
end

* BAND 3 AT MID-CODE, RING SUPPLY STEPS
* Both runs are identical up to a step of vddr by -50 or +50 mV at 5 ns, because runs
* started at each supply moved the figure by up to 0.17 %/V at tt while the off band
* plates floated. The step kicks the cascode bias, which takes about 25 ns to
* recover on the schematic ring and longer on the extracted one (a window from
* 30 ns gave a resolution only 3.3 times finer than the figure at ss_hot), so
* the period is fitted to 20 q1 rises from 60 ns on, at a fixed 10 ps maximum
* step. The two halves of that window, each fitted alone, give the resolution.
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = $supply
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vs1 dc = $supply
alter vs2 dc = $supply
alter vs3 dc = $supply
alter vs4 dc = $supply
alter vs5 dc = $supply
alter vs6 dc = $supply
alter vs7 dc = $supply
alter vs8 dc = $supply
alter vs9 dc = 0
alter vs10 dc = 0
alter vs11 dc = 0
alter vs12 dc = 0
alter vs13 dc = 0
alter vs14 dc = 0
alter vs15 dc = 0
delete all
save v(q1)
let window_start = 60e-9
let window_rises = 20
let half_rises = window_rises/2
let step_stop = window_start + (window_rises + 2)/($band3_mid*1e9)
let step_stop = ceil(step_stop*1e11 - 0.001)*1e-11
set supply_failed = 0
if $band3_mid le 0
  set supply_failed = 1
end
foreach step -0.05 0.05
  if $supply_failed = 0
    alter @vddr_step[pwl] = [ 0 0 5n 0 5.1n $step ]
    tran 5p $&step_stop 0 10p
    set run_plot = $curplot

    * RISES IN THE WINDOW
    let rise = vector(window_rises + 1)
    let index = 0
    while index le window_rises
      let count = index + 1
      let crossing = 0
      meas tran crossing when v(q1)=$half rise=$&count td=$&window_start
      if crossing le window_start
        set supply_failed = 1
      end
      if index gt 0
        let previous = index - 1
        if crossing le rise[$&previous]
          set supply_failed = 1
        end
      end
      let rise[$&index] = crossing
      let index = index + 1
    end

    * PERIODS
    * Least-squares periods over the whole window, its first half and its second half.
    let period = vector(3)
    let part = 0
    while part lt 3
      let first = (part eq 2)*half_rises
      let last = window_rises - (part eq 1)*half_rises
      let times = rise[$&first,$&last]
      let cycle = vector(last - first + 1)
      let cycle_mean = mean(cycle)
      let time_mean = mean(times)
      let period[part] = mean((cycle - cycle_mean)*(times - time_mean))/mean((cycle - cycle_mean)^2)
      let part = part + 1
    end
    setplot const
    if $step < 0
      let period_down = {$run_plot}.period
    else
      let period_up = {$run_plot}.period
    end
    setplot $run_plot
    if $supply_failed = 1
      echo "ring: fewer than 21 q1 rises after 60 ns with vddr stepped by $step V, $corner_temp C"
    end
    destroy all
  end
end
alter @vddr_step[pwl] = [ 0 0 1 0 ]
if $supply_failed = 0
  let sensitivity = ln(period_down/period_up)/0.1*100
  let supply_pct_per_v = sensitivity[0]
  let supply_resolution_pct_per_v = abs(sensitivity[1] - sensitivity[2])
  echo "supply_pct_per_v = $&supply_pct_per_v"
  echo "supply_resolution_pct_per_v = $&supply_resolution_pct_per_v"
end

* SETTLING AT A FIXED CODE
* Band 3 at mid-code, free-running to 600 ns with the supply still. Periods are fitted
* to 20 q1 rises from 30 ns and to the 20 rises that end near 600 ns, at a fixed 20 ps
* maximum step, and the change is given in band 3's mean LSB from its code 0 and code
* 255 runs. A positive figure is a ring that speeds up. The halves of the late window,
* each fitted alone, give the resolution.
let settle_rises = 20
let settle_half = settle_rises/2
set settle_failed = $failed
* The blocks and loop benches set ring_no_drift in their .spiceinit, because the
* model reads no drift, and so does the ring cell's own configuration, because
* the IP's ring bench prints the drift at every corner. They skip this run.
if $?ring_no_drift
  set settle_failed = 1
end
if $band3_mid le 0
  set settle_failed = 1
end
if $settle_failed = 0
  let settle_period = 1/($band3_mid*1e9)
  let late_start = 600e-9 - (settle_rises + 1)*settle_period
  let settle_stop = 600e-9 + 2*settle_period
  let settle_stop = ceil(settle_stop*5e10 - 0.001)*2e-11
  tran 5p $&settle_stop 0 20p
  let settle_fit = vector(4)
  let window = 0
  while window lt 2
    let window_start = 30e-9 + window*(late_start - 30e-9)
    let rise = vector(settle_rises + 1)
    let index = 0
    while index le settle_rises
      let count = index + 1
      let crossing = 0
      meas tran crossing when v(q1)=$half rise=$&count td=$&window_start
      if crossing le window_start
        set settle_failed = 1
      end
      if index gt 0
        let previous = index - 1
        if crossing le rise[$&previous]
          set settle_failed = 1
        end
      end
      let rise[$&index] = crossing
      let index = index + 1
    end
    let part = 0
    while part lt 1 + 2*window
      let first = (part eq 2)*settle_half
      let last = settle_rises - (part eq 1)*settle_half
      let times = rise[$&first,$&last]
      let cycle = vector(last - first + 1)
      let cycle_mean = mean(cycle)
      let time_mean = mean(times)
      let slot = window + part
      let settle_fit[slot] = mean((cycle - cycle_mean)*(times - time_mean))/mean((cycle - cycle_mean)^2)
      let part = part + 1
    end
    let window = window + 1
  end
  if $settle_failed = 1
    echo "ring: too few q1 rises to fit the settling windows at band 3, code 128, $corner_temp C"
  else
    let band3_high = $dac_span*$band3_low
    let lsb_rel = (band3_high - $band3_low)/255/$band3_mid
    let drift_codes = (settle_fit[0]/settle_fit[1] - 1)/lsb_rel
    let drift_resolution_codes = abs(settle_fit[2]/settle_fit[1] - settle_fit[3]/settle_fit[1])/lsb_rel
    echo "drift_codes = $&drift_codes"
    echo "drift_resolution_codes = $&drift_resolution_codes"
  end
  destroy all
end

* DRIFT OVER TEMPERATURE
* The same band and code at both ends of the temperature range, at this
* corner's process, supply and passives. The probe confirms the devices moved.
* Each run stops as a band point does, from band 3's mid-code period with a
* quarter's margin for the temperature, and is repeated to 19 ns if it ends
* before its fifth q1 rise.
delete all
save v(q1) v(temperature)
let temperature_stop = full_stop
if $band3_mid > 0
  let temperature_stop = 5e-9 + 5.5*1.25/($band3_mid*1e9)
end
if temperature_stop > full_stop
  let temperature_stop = full_stop
end
let temperature_stop = ceil(temperature_stop*1e11 - 0.001)*1e-11
foreach temperature -40 125
  option temp = $temperature
  tran 5p $&temperature_stop 0 10p
  let start = 0
  let stop = 0
  meas tran start when v(q1)=$half rise=1 td=5n
  meas tran stop when v(q1)=$half rise=5 td=5n
  if stop le start
    if temperature_stop < full_stop
      destroy all
      tran 5p 19n 0 10p
      let start = 0
      let stop = 0
      meas tran start when v(q1)=$half rise=1 td=5n
      meas tran stop when v(q1)=$half rise=5 td=5n
    end
  end
  meas tran device_temp avg v(temperature) from=0 to=1n
  let freq = -1
  if stop > start
    let freq = 4/(stop - start)/1e9
  else
    echo "ring: no oscillation at band 3, code 128, $supply V, $temperature C"
  end
  if abs(device_temp - $temperature) > 0.5
    let freq = -1
    echo "ring: the run meant for $temperature C ran at $&device_temp C"
  end
  if $temperature < 0
    set f_cold = $&freq
  else
    set f_hot = $&freq
  end
  destroy all
end
if $f_cold > 0
  if $f_hot > 0
    let drift_pct = ($f_hot/$f_cold - 1)*100
    echo "f_cold_ghz = $f_cold"
    echo "f_hot_ghz = $f_hot"
    echo "drift_pct = $&drift_pct"
  end
end
.endc

.end
