tune_dac levels, major carry and settling

.param tstep=10n tedge=100p

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CODE BITS AND SEGMENT LINES
* Each line comes from a buf_2 in the loop, and 1 kohm stands in for its output.
* The dc values set the static codes, and the transient steps 127 to 128.
vd0 d0_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vd1 d1_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vd2 d2_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vd3 d3_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vs1 s1_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd})
vs2 s2_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd})
vs3 s3_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd})
vs4 s4_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd})
vs5 s5_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd})
vs6 s6_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd})
vs7 s7_src 0 dc 0 pwl(0 {vdd} {tstep} {vdd})
vs8 s8_src 0 dc 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
vs9 s9_src 0 dc 0
vs10 s10_src 0 dc 0
vs11 s11_src 0 dc 0
vs12 s12_src 0 dc 0
vs13 s13_src 0 dc 0
vs14 s14_src 0 dc 0
vs15 s15_src 0 dc 0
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

xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
vmeas itune ring_in 0
citune itune vss 10f $ wire between the DAC and the ring

* RING INPUT
* Copy of the tail bias of ring_osc (its cascoded diode, the bias branch, the
* gates that itune drives and its caps) and of the replica's filtered tail in
* pulse_gen. The tail drains sit at vdd, which keeps them saturated, and vtail
* reads the current that sets the ring's frequency.
xdcasc ring_in vcas dmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in ring_osc
xdiode dmid ring_in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in ring_osc
xcasref pref ring_in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in ring_osc
xcasp1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in ring_osc
xcasp2 vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in ring_osc
xcasd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in ring_osc
xtail tmid ring_in vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ as in ring_osc
xcasc tail vcas tmid vss sky130_fd_pr__nfet_01v8 w=192 l=0.25 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ as in ring_osc
xrepitunefilter ring_in repitune vss sky130_fd_pr__res_high_po_0p35 l=200 $ as in pulse_gen
xrepvcasfilter vcas repvcas vss sky130_fd_pr__res_high_po_0p35 l=200 $ as in pulse_gen
xrepitunecap repitune vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as in pulse_gen
xrepvcascap repvcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as in pulse_gen
xreptail reptmid repitune vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ as in pulse_gen
xrepcasc vdd repvcas reptmid vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ as in pulse_gen
xitunecap ring_in vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as in ring_osc
xvcascap vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as in ring_osc
cring ring_in vss 5f
cdmid dmid vss 2f
cpref pref vss 2f
cvcas vcas vss 2f
ctmid tmid vss 10f
creptmid reptmid vss 5f
vtail vdd tail 0

.control
set num_threads=1

* STATIC CODES
op
let rail = v(vdd)
let mid_rail = rail/2
set high = $&rail
set half = $&mid_rail
let i_op = i(vmeas)*1e6
set i0 = $&i_op
let v_op = v(itune)
set v0 = $&v_op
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
op
let i_op = i(vmeas)*1e6
set i127 = $&i_op

alter vs8 dc = $high
alter vs9 dc = $high
alter vs10 dc = $high
alter vs11 dc = $high
alter vs12 dc = $high
alter vs13 dc = $high
alter vs14 dc = $high
alter vs15 dc = $high
op
let i_op = i(vmeas)*1e6
set i255 = $&i_op
let v_op = v(itune)
set v255 = $&v_op
let tail_op = i(vtail)*1e6
set tail255 = $&tail_op

alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vs9 dc = 0
alter vs10 dc = 0
alter vs11 dc = 0
alter vs12 dc = 0
alter vs13 dc = 0
alter vs14 dc = 0
alter vs15 dc = 0
op
let i_op = i(vmeas)*1e6
set i128 = $&i_op
let tail_op = i(vtail)*1e6
set tail128 = $&tail_op

* FIGURES
let i_min_ua = $i0
let i_mid_ua = $i128
let i_max_ua = $i255
let span = i_max_ua/i_min_ua
let lsb_ua = (i_max_ua - i_min_ua)/255
let dnl_major_lsb = ( $i128 - $i127 )/lsb_ua - 1
let itune_min_v = $v0
let itune_max_v = $v255
let tail_lsb_ua = ( $tail255 - $tail0 )/255
set tail_lsb = $&tail_lsb_ua
echo "i_min_ua = $&i_min_ua"
echo "i_mid_ua = $&i_mid_ua"
echo "i_max_ua = $&i_max_ua"
echo "span = $&span"
echo "dnl_major_lsb = $&dnl_major_lsb"
echo "itune_min_v = $&itune_min_v"
echo "itune_max_v = $&itune_max_v"

* MAJOR CARRY STEP
* Settling is read on the ring's tail current, in its own LSB. Settled means
* within half an LSB either side of the static code 128 from then on, a band
* 1 LSB wide, so a clean step of one code starts outside it.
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
alter vs8 dc = 0
alter vs9 dc = 0
alter vs10 dc = 0
alter vs11 dc = 0
alter vs12 dc = 0
alter vs13 dc = 0
alter vs14 dc = 0
alter vs15 dc = 0
tran 5p 50n
let t_edge = vecmin(time + 1*(v(s8) lt $half))
let error = abs(i(vtail)*1e6 - $tail128)/$tail_lsb
let outside = error gt 0.5
let settle_ns = (vecmax(outside*time) - t_edge)*1e9
let last = length(time) - 1

* A step that has not settled by the end leaves no figure.
if outside[last] = 0
  echo "settle_ns = $&settle_ns"
end
.endc
.end
