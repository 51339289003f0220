injection pulse width bench

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vdac vdd_dac 0 {vdd}
vss vss 0 0

* REFERENCE AND ENABLE
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_src ref_in 100
* inj_en rises after the first reference edge, which must fire no pulse.
venable enable_src 0 pwl(0 0 6n 0 6.1n {vdd})
renable enable_src inj_en 1k

* BAND BITS AND DAC CODE
* Each bit comes from a buf_2 in the loop; 1 kohm stands in for its output.
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
vcode code_src 0 0
rd0 code_src d0 1k
rd1 code_src d1 1k
rd2 code_src d2 1k
rd3 code_src d3 1k
rs1 code_src s1 1k
rs2 code_src s2 1k
rs3 code_src s3 1k
rs4 code_src s4 1k
rs5 code_src s5 1k
rs6 code_src s6 1k
rs7 code_src s7 1k
rs8 code_src s8 1k
rs9 code_src s9 1k
rs10 code_src s10 1k
rs11 code_src s11 1k
rs12 code_src s12 1k
rs13 code_src s13 1k
rs14 code_src s14 1k
rs15 code_src s15 1k

xpulse ref_in inj_en b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd_dac vss tune_dac
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss ring_osc

* WIRES AND NEXT-STAGE LOADS
citune itune vss 10f $ wire between the DAC and the ring
cpd_clk pd_clk vss 15f $ StrongARM clock input
crefclk refclk vss 25f $ adc bridge, flip-flop clocks, retclk
cq0 q0 vss 6f $ output_buffer input
cq1 q1 vss 10f $ divider clock gates
cdet0 ph0 vss 3f $ detector input
cdet2 ph2 vss 3f $ detector input

.tran 5p 30n 0 10p

.control
set num_threads=1

* SUPPLY LEVEL
op
let supply_op = v(vdd)
let half_op = supply_op/2
set supply = $&supply_op
set half = $&half_op
destroy all

* FASTEST BAND AT CODE 255, SLOWEST AT CODE 0
* The third pulse is measured, after the DAC and vgnd have settled.
set width_worst = 0
set lead_worst = 1e4
foreach slow 0 1
  if $slow = 0
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
    alter vcode dc = $supply
  else
    alter vb0 dc = $supply
    alter vb1 dc = $supply
    alter vb2 dc = $supply
    alter vcode dc = 0
  end
  run
  let gate_up = 0
  let gate_down = 0
  let pulse_up = 0
  let clock_up = 0
  meas tran pulse_up when v(xpulse.pulse)=$half rise=3
  set pulse_time = $&pulse_up
  meas tran gate_up when v(gate)=$half rise=1 td=$pulse_time
  set gate_time = $&gate_up
  meas tran gate_down when v(gate)=$half fall=1 td=$gate_time
  meas tran clock_up when v(pd_clk)=$half rise=3
  meas tran gate_peak max v(gate) from=20n to=30n
  meas tran gate_off max v(gate) from=0 to=6n
  let width = 1e4
  if (gate_down > gate_up) and (gate_up > pulse_up) and (pulse_up > 0)
    let width = (gate_down - gate_up)*1e12
  end
  let pulse_to_gate = (gate_up - pulse_up)*1e12
  let clock_to_gate = (gate_up - clock_up)*1e12
  if $slow = 0
    echo "width_ps_fastest_band = $&width"
    echo "pulse_to_gate_ps_fastest_band = $&pulse_to_gate"
    echo "clock_to_gate_ps_fastest_band = $&clock_to_gate"
    echo "gate_peak_v_fastest_band = $&gate_peak"
  else
    echo "width_ps_slowest_band = $&width"
    echo "pulse_to_gate_ps_slowest_band = $&pulse_to_gate"
    echo "clock_to_gate_ps_slowest_band = $&clock_to_gate"
    echo "gate_peak_v_slowest_band = $&gate_peak"
  end
  if gate_off > 0.1*$supply
    echo "pulse: the switch gate rose to $&gate_off V with injection disabled"
    quit 1
  end
  if width > $width_worst
    set width_worst = $&width
  end
  if clock_to_gate < $lead_worst
    set lead_worst = $&clock_to_gate
  end
  destroy all
end
echo "width_ps = $width_worst"
echo "clock_lead_ps = $lead_worst"
.endc

.end
