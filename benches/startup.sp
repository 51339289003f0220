tune_dac and ring tail start-up from a supply ramp

* SUPPLIES
* vdd rises from 0 in a linear 1 us ramp. A slower ramp lets the bias start
* during the ramp, so a fast one is the harder case for a time taken from its
* end. vddr feeds only the ring's inverters, which this deck leaves out.
.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0

* LOGIC OUTPUTS IN RESET
* The DAC sits at mid-code 128 (d3..d0 low, segments 1 to 8 on). Each line
* leaves a flop whose high level follows vdd up the ramp, through 1 kohm, and
* is buffered by a kit buf_2 as in the whole IP. The dc values serve the
* operating points and the LSB.
vd0 d0_flop 0 dc 0
vd1 d1_flop 0 dc 0
vd2 d2_flop 0 dc 0
vd3 d3_flop 0 dc 0
vs1 s1_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs2 s2_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs3 s3_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs4 s4_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs5 s5_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs6 s6_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs7 s7_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs8 s8_flop 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vs9 s9_flop 0 dc 0
vs10 s10_flop 0 dc 0
vs11 s11_flop 0 dc 0
vs12 s12_flop 0 dc 0
vs13 s13_flop 0 dc 0
vs14 s14_flop 0 dc 0
vs15 s15_flop 0 dc 0
rd0 d0_flop d0_in 1k
rd1 d1_flop d1_in 1k
rd2 d2_flop d2_in 1k
rd3 d3_flop d3_in 1k
rs1 s1_flop s1_in 1k
rs2 s2_flop s2_in 1k
rs3 s3_flop s3_in 1k
rs4 s4_flop s4_in 1k
rs5 s5_flop s5_in 1k
rs6 s6_flop s6_in 1k
rs7 s7_flop s7_in 1k
rs8 s8_flop s8_in 1k
rs9 s9_flop s9_in 1k
rs10 s10_flop s10_in 1k
rs11 s11_flop s11_in 1k
rs12 s12_flop s12_in 1k
rs13 s13_flop s13_in 1k
rs14 s14_flop s14_in 1k
rs15 s15_flop s15_in 1k
xbd0 d0_in vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 d1_in vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 d2_in vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 d3_in vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbs1 s1_in vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2
xbs2 s2_in vss vss vdd vdd s2 sky130_fd_sc_hd__buf_2
xbs3 s3_in vss vss vdd vdd s3 sky130_fd_sc_hd__buf_2
xbs4 s4_in vss vss vdd vdd s4 sky130_fd_sc_hd__buf_2
xbs5 s5_in vss vss vdd vdd s5 sky130_fd_sc_hd__buf_2
xbs6 s6_in vss vss vdd vdd s6 sky130_fd_sc_hd__buf_2
xbs7 s7_in vss vss vdd vdd s7 sky130_fd_sc_hd__buf_2
xbs8 s8_in vss vss vdd vdd s8 sky130_fd_sc_hd__buf_2
xbs9 s9_in vss vss vdd vdd s9 sky130_fd_sc_hd__buf_2
xbs10 s10_in vss vss vdd vdd s10 sky130_fd_sc_hd__buf_2
xbs11 s11_in vss vss vdd vdd s11 sky130_fd_sc_hd__buf_2
xbs12 s12_in vss vss vdd vdd s12 sky130_fd_sc_hd__buf_2
xbs13 s13_in vss vss vdd vdd s13 sky130_fd_sc_hd__buf_2
xbs14 s14_in vss vss vdd vdd s14 sky130_fd_sc_hd__buf_2
xbs15 s15_in vss vss vdd vdd s15 sky130_fd_sc_hd__buf_2

xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
vmeas itune ring_in 0
cw_itune itune vss 10f $ wire between the DAC and the ring

* RING TAIL
* Copy of ring_osc's tail bias (cascoded diode, bias branch, tail pair and the
* caps on itune and vcas) and of pulse_gen's filtered replica tail, with the
* same sizes. vtail reads the current that sets the ring's frequency at this
* code, with the tail's drain held at vdd's final level so that it stays
* saturated.
xdcasc ring_in vcas dmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode dmid ring_in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasref pref ring_in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasp1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasp2 vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail tmid ring_in vss vss sky130_fd_pr__nfet_01v8 w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58
xcasc tail vcas tmid vss sky130_fd_pr__nfet_01v8 w=216 l=0.25 ad=62.64 as=62.64 pd=432.58 ps=432.58
xitunecap ring_in vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xvcascap vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrepitunefilter ring_in repitune vss sky130_fd_pr__res_high_po_0p35 l=200
xrepvcasfilter vcas repvcas vss sky130_fd_pr__res_high_po_0p35 l=200
xrepitunecap repitune vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrepvcascap repvcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xreptail reptmid repitune vss vss sky130_fd_pr__nfet_01v8 w=108 l=0.5 ad=31.32 as=31.32 pd=216.58 ps=216.58
xrepcasc vdd repvcas reptmid vss sky130_fd_pr__nfet_01v8 w=108 l=0.25 ad=31.32 as=31.32 pd=216.58 ps=216.58
cring ring_in vss 5f
cdmid dmid vss 2f
cpref pref vss 2f
cvcas vcas vss 2f
ctmid tmid vss 10f
creptmid reptmid vss 5f
vtail tail_meter tail 0
vdrain tail_meter 0 {vdd}

.control
set num_threads=1

* SETTLED TAIL AND ITS LSB
* The operating points at codes 0, 255 and 128 give the mean LSB of the tail
* current and the level that the start-up must reach.
op
let rail = v(vdd)
set high = $&rail
let tail_op = i(vtail)*1e6
set tail128 = $&tail_op

alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vs5 dc = 0
alter vs6 dc = 0
alter vs7 dc = 0
alter vs8 dc = 0
op
let tail_op = i(vtail)*1e6
set tail0 = $&tail_op

alter vd0 dc = $high
alter vd1 dc = $high
alter vd2 dc = $high
alter vd3 dc = $high
alter vs1 dc = $high
alter vs2 dc = $high
alter vs3 dc = $high
alter vs4 dc = $high
alter vs5 dc = $high
alter vs6 dc = $high
alter vs7 dc = $high
alter vs8 dc = $high
alter vs9 dc = $high
alter vs10 dc = $high
alter vs11 dc = $high
alter vs12 dc = $high
alter vs13 dc = $high
alter vs14 dc = $high
alter vs15 dc = $high
op
let tail_op = i(vtail)*1e6
set tail255 = $&tail_op

alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vs1 dc = $high
alter vs2 dc = $high
alter vs3 dc = $high
alter vs4 dc = $high
alter vs5 dc = $high
alter vs6 dc = $high
alter vs7 dc = $high
alter vs8 dc = $high
alter vs9 dc = 0
alter vs10 dc = 0
alter vs11 dc = 0
alter vs12 dc = 0
alter vs13 dc = 0
alter vs14 dc = 0
alter vs15 dc = 0
let tail_lsb_ua = ( $tail255 - $tail0 )/255
set tail_lsb = $&tail_lsb_ua
destroy all

* POWER-UP
* The run lasts 7 us beyond the ramp, whose end is read from vdd itself. Gear
* integration is set for this run alone, because under trap the tail current
* rings from one step to the next by about one LSB for microseconds.
option method=gear
tran 1n 8u 0 2n
let ramp_end = vecmin(time + 1*(v(vdd) lt 0.9999*$high))
let run_end = time[length(time) - 1]
let error_lsb = abs(i(vtail)*1e6 - $tail128)/$tail_lsb
let outside = error_lsb gt 1
let startup_us = (vecmax(outside*time) - ramp_end)*1e6
let tail_end_ua = i(vtail)[length(time) - 1]*1e6

* A tail that is not within half an LSB of the operating point over the last
* quarter of the run has stalled, ended in another state or not yet settled.
* It reads the whole run after the ramp, as a lower bound, so its row fails
* with a figure.
let late = time gt ramp_end + 0.75*(run_end - ramp_end)
let late_error_lsb = vecmax(late*error_lsb)
echo "tail_settled_ua = $tail128"
echo "tail_lsb_ua = $tail_lsb"
echo "tail_end_ua = $&tail_end_ua"
echo "late_error_lsb = $&late_error_lsb"
if late_error_lsb ge 0.5
  let startup_us = (run_end - ramp_end)*1e6
  echo "startup: the tail current is not within half an LSB of its operating point at the end of the run"
end
echo "startup_us = $&startup_us"
.endc
.end
