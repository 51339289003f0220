divider count on the ring's restored clock

* SUPPLIES
vdd vdd 0 {vdd}
* The ring supply ramps so that every run starts the ring from rest.
vddr vddr 0 pwl(0 0 1n {vdd})
vdiv vdd_div 0 {vdd}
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

* MODULUS BITS
vn0 n0_src 0 0
vn1 n1_src 0 0
vn2 n2_src 0 0
rn0 n0_src n0 1k
rn1 n1_src n1 1k
rn2 n2_src n2 1k

* REFERENCE HELD LOW, INJECTION OFF
vref ref_src 0 0
rref ref_src ref_in 100

xpulse ref_in vss b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss ring_osc
xdiv q1 n0 n1 n2 div vdd_div vss divider
citune itune vss 10f $ wire between the DAC and the ring

* NEXT-STAGE LOADS
cq0 q0 vss 6f $ output_buffer input
cdet0 ph0 vss 3f $ detector input
cdet2 ph2 vss 3f $ detector input
cpd_clk pd_clk vss 15f $ StrongARM clock input
cdiv div vss 10f $ d_cosim bridge input and a flop clock pin

.control
set num_threads=1
option klu

* SUPPLY LEVEL
op
let supply_op = v(vdd)
let half_op = supply_op/2
set supply = $&supply_op
set half = $&half_op
destroy all
save v(q1) v(div) vdiv#branch

* FOUR RUNS
* The fastest band at code 255 and the slowest band at code 0, each at N = 8
* and N = 12. Edges are counted from 20 ns, once the bias has settled.
set count_ok = 1
set f_top = 0
foreach slow 0 1
  let band_level = $slow*$supply
  let code_level = (1 - $slow)*$supply
  alter vb0 dc = $&band_level
  alter vb1 dc = $&band_level
  alter vb2 dc = $&band_level
  alter vd0 dc = $&code_level
  alter vd1 dc = $&code_level
  alter vd2 dc = $&code_level
  alter vd3 dc = $&code_level
  alter vs1 dc = $&code_level
  alter vs2 dc = $&code_level
  alter vs3 dc = $&code_level
  alter vs4 dc = $&code_level
  alter vs5 dc = $&code_level
  alter vs6 dc = $&code_level
  alter vs7 dc = $&code_level
  alter vs8 dc = $&code_level
  alter vs9 dc = $&code_level
  alter vs10 dc = $&code_level
  alter vs11 dc = $&code_level
  alter vs12 dc = $&code_level
  alter vs13 dc = $&code_level
  alter vs14 dc = $&code_level
  alter vs15 dc = $&code_level
  foreach n 0 4
    let modulus = 8 + $n
    let n2_level = ($n/4)*$supply
    alter vn2 dc = $&n2_level
    if $slow = 0
      set run = top_n$&modulus
      tran 5p 80n 0 10p
    else
      set run = bottom_n$&modulus
      tran 5p 220n 0 10p
    end

    * EDGE TIMES
    * Searches stop at the last edge, so no measure runs past the end.
    meas tran clk_high max v(q1) from=20n
    meas tran clk_low min v(q1) from=20n
    meas tran div_high max v(div) from=20n
    meas tran div_low min v(div) from=20n
    let toggles = (clk_low lt 0.2*$supply)*(clk_high gt 0.8*$supply)*(div_low lt 0.2*$supply)*(div_high gt 0.8*$supply)
    let periods = 0
    let count_min = 0
    let count_max = 0
    let freq = 0
    if toggles > 0
      meas tran clk_last when v(q1)=$half rise=LAST td=20n
      meas tran div_last when v(div)=$half rise=LAST td=20n
      let clk_edges = vector(1000)
      let clk_count = 0
      let edge_time = 0
      while edge_time < clk_last
        let rank = clk_count + 1
        meas tran edge_time when v(q1)=$half rise=$&rank td=20n
        let clk_edges[clk_count] = edge_time
        let clk_count = clk_count + 1
      end
      let div_edges = vector(100)
      let div_count = 0
      let edge_time = 0
      while edge_time < div_last
        let rank = div_count + 1
        meas tran edge_time when v(div)=$half rise=$&rank td=20n
        let div_edges[div_count] = edge_time
        let div_count = div_count + 1
      end
      let freq = (clk_count - 1)/(clk_edges[clk_count - 1] - clk_edges[0])/1e9

      * CLOCK CYCLES IN EACH DIVIDER PERIOD
      * Each period is taken in clock periods. The divider's delay can equal a whole
      * clock period, so a clock edge may land within a picosecond of a divider edge,
      * and counting the edges between divider edges then read 9 and 8 by turns at
      * ss_hot. A period more than a quarter cycle off the clock's grid counts as 0.
      let count_min = 1e3
      let k = 0
      while k < div_count - 1
        let start = div_edges[k]
        let stop = div_edges[k + 1]
        let cycles = (stop - start)*freq*1e9
        let edges = floor(cycles + 0.5)
        if abs(cycles - edges) > 0.25
          let edges = 0
        end
        if edges < count_min
          let count_min = edges
        end
        if edges > count_max
          let count_max = edges
        end
        let k = k + 1
      end
      let periods = div_count - 1
      let first_edge = div_edges[0]
      meas tran supply_current avg i(vdiv) from=$&first_edge to=$&div_last
      let power = -supply_current*$supply*1e3
      echo "power_mw_$run = $&power"
    end
    echo "count_min_$run = $&count_min"
    echo "count_max_$run = $&count_max"
    echo "periods_$run = $&periods"
    echo "f_ghz_$run = $&freq"
    let run_ok = (periods ge 4)*(count_min eq modulus)*(count_max eq modulus)
    if run_ok < 1
      set count_ok = 0
    end
    if freq > $f_top
      set f_top = $&freq
    end
    destroy all
  end
end

* RESULT
echo "count_ok = $count_ok"
echo "f_top_ghz = $f_top"
.endc

.end
