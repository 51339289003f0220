merilo detector zero against the injection's reach

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
rref ref_src ref_in 100
vinj inj_src 0 {vdd}
rinj inj_src inj_en 1k

* CODE
* Band 6 holds 1.0 GHz near code 20 at tt; the code is swept across the
* detector's zero. The ring also held 1.000 ns at codes above the zero at tt,
* so code_edge is only the first swept code that does not hold it.
.param code=20
vb0 b0_src 0 {vdd}
vb1 b1_src 0 0
vb2 b2_src 0 0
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

* BLOCKS
xpulse ref_in inj_en pulse pd_clk refclk vdd 0 pulse_gen
xring pulse b0 b1 b2 itune q0 q1 q2 vddr vdd 0 ring_osc
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vdd 0 tune_dac
xpd pd_clk q2 refclk late vdd 0 phase_detector

* NEXT-STAGE LOADS
cq0 q0 0 6f $ output_buffer input
cq1 q1 0 10f $ divider clock gates
crefclk refclk 0 20f $ logic clock pins and bridge
clate late 0 10f $ logic input

.control
set num_threads=1
option method=trap
let half = @vdd[dc] / 2
let code_zero = -1
let code_edge = -1

* SWEEP
* A locked ring holds exactly 1.000 ns a cycle over whole reference cycles, so
* the period is taken over 50 output cycles from the first edge after 150 ns.
* late is read after the last retiming edge.
foreach c 16 18 20 22 24 26 28
  alterparam code = $c
  reset
  tran 5p 210n 0 5p
  meas tran t_first when v(q0)=$&half rise=1 td=150n
  meas tran t_last when v(q0)=$&half rise=51 td=150n
  meas tran late_v find v(late) at=209n
  let period_ps = (t_last - t_first) / 50 * 1e12
  let deviation = period_ps - 1000
  let is_late = late_v gt half
  let is_locked = (deviation lt 0.2) * (deviation gt -0.2)
  echo "code $c period_ps $&period_ps late $&is_late"
  if code_zero < 0
    if is_late = 0
      let code_zero = $c
    end
  end
  if code_edge < 0
    if is_locked = 0
      let code_edge = $c
    end
  end
  destroy all
end

let margin_codes = code_edge - code_zero
echo "code_zero = $&code_zero"
echo "code_edge = $&code_edge"
echo "margin_codes = $&margin_codes"
.endc
.end
