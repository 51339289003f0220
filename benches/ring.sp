ring_osc band and code bench

* SUPPLIES
vdd vdd 0 {vdd}
* The ring supply ramps so that every run starts the ring from rest.
vddr vddr 0 pwl(0 0 1n {vdd})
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
vd4 d4_src 0 0
vd5 d5_src 0 0
vd6 d6_src 0 0
vd7 d7_src 0 0
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k

* INJECTION OFF
vpulse pulse_src 0 0
rpulse pulse_src pulse 100

xdac d0 d1 d2 d3 d4 d5 d6 d7 itune vdd_dac vss tune_dac
xring pulse b0 b1 b2 itune q0 q1 q2 vddr vdd vss ring_osc
citune itune vss 10f $ wire between the DAC and the ring

* NEXT-STAGE LOADS
cq0 q0 vss 6f $ output_buffer input
cq1 q1 vss 10f $ divider clock gates
cq2 q2 vss 4f $ detector input pair

* The virtual ground and the bias caps take about 35 ns to settle once the ring
* runs, so periods are taken after 45 ns.
.tran 5p 60n 0 10p

.control
set num_threads=1

* SUPPLY LEVEL
op
let supply_op = v(vdd)
let half_op = supply_op/2
set supply = $&supply_op
set half = $&half_op
destroy all

* BANDS AT BOTH CODE ENDS
* A band's overlap with the next faster one is taken as soon as its top is known.
* A run that gives no period sets failed, and the range rows then fail.
set overlap = 1e3
set failed = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let band_index = 4*$b2 + 2*$b1 + $b0
      set band = $&band_index
      alter vb0 dc = $b0*$supply
      alter vb1 dc = $b1*$supply
      alter vb2 dc = $b2*$supply
      foreach code 0 255
        let level = ($code/255)*$supply
        alter vd0 dc = $&level
        alter vd1 dc = $&level
        alter vd2 dc = $&level
        alter vd3 dc = $&level
        alter vd4 dc = $&level
        alter vd5 dc = $&level
        alter vd6 dc = $&level
        alter vd7 dc = $&level
        run
        let start = 0
        let stop = 0
        meas tran start when v(q1)=$half rise=1 td=45n
        meas tran stop when v(q1)=$half rise=9 td=45n
        let freq = -1
        if stop > start
          let freq = 8/(stop - start)/1e9
        end
        if freq < 0
          set failed = 1
        end
        meas tran ring_current avg i(vddr) from=45n to=60n
        let tail_ua = -ring_current*1e6
        if $code = 0
          set low = $&freq
          echo "f_low_ghz_band$band = $&freq"
        else
          echo "f_high_ghz_band$band = $&freq"
          if $band = 0
            set f_max = $&freq
          else
            let pair_overlap = ($&freq - $previous_low)/$previous_low*100
            if pair_overlap < $overlap
              set overlap = $&pair_overlap
            end
          end
          if $band = 3
            let span = $&freq/$low
            set dac_span = $&span
          end
          set previous_low = $low
        end
        if $band = 3
          echo "tail_ua_code$code = $&tail_ua"
        end
        destroy all
      end
    end
  end
end

* RANGE AND OVERLAP
if $failed = 1
  set low = 99
  set f_max = 0
  set overlap = -100
end
echo "f_min_ghz = $low"
echo "f_max_ghz = $f_max"
echo "overlap_pct = $overlap"
echo "dac_span = $dac_span"

* MID CODE AT BAND 011 AND RING SUPPLY STEPS
alter vb0 dc = $supply
alter vb1 dc = $supply
alter vb2 dc = 0
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vd6 dc = 0
alter vd7 dc = $supply
foreach step 0 -0.05 0.05
  let ring_supply = $supply + $step
  alter @vddr[pwl] = [ 0 0 1n $&ring_supply ]
  run
  let start = 0
  let stop = 0
  meas tran start when v(q1)=$half rise=1 td=45n
  meas tran stop when v(q1)=$half rise=9 td=45n
  let freq = 0
  if stop > start
    let freq = 8/(stop - start)/1e9
  end
  if $step = 0
    meas tran ring_current avg i(vddr) from=45n to=60n
    meas tran bias_current avg i(vdd) from=45n to=60n
    meas tran vgnd_avg avg v(xring.vgnd) from=45n to=60n
    meas tran swing_low min v(xring.ph0) from=45n to=60n
    meas tran swing_high max v(xring.ph0) from=45n to=60n
    let f_mid_ghz = freq
    let stage_delay_ps = 1e3/(6*freq)
    let tail_ua_code128 = -ring_current*1e6
    let ring_power_mw = -(ring_current*ring_supply + bias_current*$supply)*1e3
    let swing_v = swing_high - swing_low
    echo "f_mid_ghz = $&f_mid_ghz"
    echo "stage_delay_ps = $&stage_delay_ps"
    echo "tail_ua_code128 = $&tail_ua_code128"
    echo "ring_power_mw = $&ring_power_mw"
    let virtual_ground_v = vgnd_avg
    echo "virtual_ground_v = $&virtual_ground_v"
    echo "swing_low_v = $&swing_low"
    echo "swing_v = $&swing_v"
  end
  if $step < 0
    set f_down = $&freq
  end
  if $step > 0
    set f_up = $&freq
  end
  destroy all
end
let supply_pct_per_v = ln($f_up/$f_down)/0.1*100
echo "supply_pct_per_v = $&supply_pct_per_v"
.endc

.end
