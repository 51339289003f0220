pulse_gen and output_buffer bench

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vbuf vdd_buffer 0 {vdd}
vss vss 0 0

* REFERENCE
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_src ref_in 100

* RING AND DAC
* The replica in pulse_gen is biased from the ring's tail and the DAC, as in
* the IP. Band 7 at code 0, injection off.
vbits bits_src 0 0
rb0 bits_src b0 1k
rb1 bits_src b1 1k
rb2 bits_src b2 1k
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

xpulse ref_in vss b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
xring gate b0 b1 b2 itune vcas ring_q0 ring_q1 ph0 ph2 vddr vdd vss ring_osc
citune itune vss 10f $ wire between the DAC and the ring

* PULSE_GEN LOADS
cpd_clk pd_clk vss 15f $ StrongARM clock input
crefclk refclk vss 25f $ adc bridge 10 fF, flip-flop clocks 10 fF, retclk 5 fF

* RESTORER STAND-IN
vclock clock_src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclock clock_src clock 100
xrn q0 clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp q0 clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbuffer q0 spine vdd_buffer vss output_buffer
cspine spine vss 0.5p $ core clock spine

* Every edge that a figure reads comes between 30 and 31.4 ns, at ss_hot too.
.tran 1p 32n 0 2p

.control
set num_threads=1
option klu
run

meas tran supply_v find v(vdd) at=0.5n
let half = supply_v/2
let low = 0.1*supply_v
let high = 0.9*supply_v

* PULSE_GEN
meas tran ref_to_pulse_s trig v(ref_in) val=$&half rise=1 td=30n targ v(xpulse.pulse) val=$&half rise=1 td=30n
meas tran refclk_rise_s trig v(refclk) val=$&low rise=1 td=30n targ v(refclk) val=$&high rise=1 td=30n
let ref_to_pulse_ps = ref_to_pulse_s*1e12
let refclk_rise_ps = refclk_rise_s*1e12
echo "ref_to_pulse_ps = $&ref_to_pulse_ps"
echo "refclk_rise_ps = $&refclk_rise_ps"

* OUTPUT_BUFFER
meas tran spine_rise_s trig v(spine) val=$&low rise=1 td=30n targ v(spine) val=$&high rise=1 td=30n
meas tran spine_fall_s trig v(spine) val=$&high fall=1 td=30n targ v(spine) val=$&low fall=1 td=30n
meas tran delay_rise_s trig v(q0) val=$&half rise=1 td=30n targ v(spine) val=$&half rise=1 td=30n
meas tran delay_fall_s trig v(q0) val=$&half fall=1 td=30n targ v(spine) val=$&half fall=1 td=30n
meas tran buffer_current_a avg i(vbuf) from=20n to=30n
let spine_rise_ps = spine_rise_s*1e12
let spine_fall_ps = spine_fall_s*1e12
let buffer_delay_ps = 0.5*(delay_rise_s + delay_fall_s)*1e12
let buffer_power_mw = -buffer_current_a*supply_v*1e3

* Subtract the spine's own C*V^2*f to leave the buffer's share.
let buffer_own_mw = buffer_power_mw - 0.5e-12*supply_v*supply_v*1e9*1e3
echo "spine_rise_ps = $&spine_rise_ps"
echo "spine_fall_ps = $&spine_fall_ps"
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "buffer_power_mw = $&buffer_power_mw"
echo "buffer_own_mw = $&buffer_own_mw"
.endc

.end
