phase_detector offset bench

.param tau=0
.param start=2n
.param retime=1.5n
.param skew_v=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* clk and retclk start high with ph2 above ph0, so the operating point holds a late decision and
* the first retclk fall stores late = 1 before the measured cycle at start.
* The retiming edges follow 1.5 ns apart instead of half a reference cycle, which
* keeps the loop's 30 mismatch runs short; the retiming flop needs far less.
vclk clk_src 0 pwl(0 0 0.6n 0 0.65n {vdd} {start} {vdd} {start+50p} 0 {start+2*retime} 0 {start+2*retime+50p} {vdd})
rclk clk_src clk_in 100
xclkn clk clk_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~60 ps edges at the pin
xclkp clk clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n, mobility
cclk clk vss 5f $ pd_clk route

vret ret_src 0 pwl(0 0 0.4n 0 0.45n {vdd} {start} {vdd} {start+50p} 0 {start+retime} 0 {start+retime+50p} {vdd} {start+2*retime} {vdd} {start+2*retime+50p} 0)
rret ret_src ret_in 100
xretn retclk ret_in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the refclk driver
xretp retclk ret_in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the refclk driver
cretclk retclk vss 20f $ logic clock pins and bridge

* RING NODES
* ph2 falls through ph0 at start+tau, both swinging 0.5 to 1.8 V in 150 ps as
* the ring's nodes do, and both keep toggling at 1 GHz while the sense
* amplifier holds its decision.
vinp inp 0 pulse({vdd} 0.5 {start+tau-75p} 150p 150p 350p 1n)
vinn inn 0 pulse(0.5 {vdd} {start+tau-75p} 150p 150p 350p 1n)

* INPUT SKEW
* vskew shifts the inp pin off its ramp to move the detector's offset as a
* mismatch seed would, for the loop's detector term.
vskew inp_pin inp {skew_v}
xdut clk inp_pin inn retclk late vdd vss phase_detector
clate late vss 10f $ d_cosim adc bridge

.control
set num_threads=1

* BISECTION
* The first two steps check the bracket and run through the retiming flop. The
* other ten halve it and stop once the latch has decided, which keeps the 30
* mismatch runs of the loop bench short.
let lo = 0
let hi = 200e-12
let skew_lo = 0
let skew_hi = 0
let bracket_ok = 1
let resolve_ok = 1
let clk_to_q = 0
let step = 0
while step < 12
  if step = 0
    let tau_now = lo
  else
    if step = 1
      let tau_now = hi
    else
      let tau_now = 0.5*(lo + hi)
    end
  end
  alterparam tau = $&tau_now
  reset
  if step < 2
    tran 5p 5.4n
  else
    tran 5p 4n
  end

  meas tran supply find v(vdd) at=0.2n
  let half = 0.5*supply
  let low = 0.1*supply
  let high = 0.9*supply
  meas tran t_clk when v(clk)=$&half rise=1 from=1.5n
  meas tran t_d when v(inn)=v(inp) rise=1 from=1.5n
  let skew = t_d - t_clk

  * DECISION
  * clk_to_q is taken to the point where the sense amplifier outputs are vdd/2 apart.
  let sense = abs(v(xdut.early_b) - v(xdut.late_b))
  meas tran t_decide when sense=$&half rise=1 from=$&t_clk
  if t_decide - t_clk gt clk_to_q
    let clk_to_q = t_decide - t_clk
  end
  let latched = t_clk + 0.5n
  meas tran held find v(xdut.decision) at=$&latched
  let decided = held gt half

  * RETIMING
  if step < 2
    meas tran t_fall when v(retclk)=$&half fall=1 from=1.5n
    meas tran t_rise when v(retclk)=$&half rise=1 from=$&t_fall
    let settle = t_fall + 1n
    let sample = t_rise + 0.2n
    meas tran late_max max v(late) from=$&settle to=$&sample
    meas tran late_min min v(late) from=$&settle to=$&sample
    meas tran late_at find v(late) at=$&t_rise
    let late_high = (late_min gt high) and (late_at gt half)
    let late_low = (late_max lt low) and (late_at lt half)
    let clean = (late_high and decided) or (late_low and not decided)
    if clean = 0
      let resolve_ok = 0
    end
  end

  if step = 0
    let skew_lo = skew
    if decided
      let bracket_ok = 0
    end
  else
    if step = 1
      let skew_hi = skew
      if not decided
        let bracket_ok = 0
      end
    else
      if decided
        let hi = tau_now
        let skew_hi = skew
      else
        let lo = tau_now
        let skew_lo = skew
      end
    end
  end
  destroy all
  let step = step + 1
end

let offset_ps = 0.5*(skew_lo + skew_hi)*1e12
let clk_to_q_ns = clk_to_q*1e9
echo "offset_ps = $&offset_ps"
echo "resolve_ok = $&resolve_ok"
echo "bracket_ok = $&bracket_ok"
echo "clk_to_q_ns = $&clk_to_q_ns"
.endc

.end
