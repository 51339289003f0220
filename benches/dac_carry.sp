tune_dac step error at the major carries

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CODE BITS AND SEGMENT LINES
vd0 d0_src 0 dc 0
vd1 d1_src 0 dc 0
vd2 d2_src 0 dc 0
vd3 d3_src 0 dc 0
vs1 s1_src 0 dc 0
vs2 s2_src 0 dc 0
vs3 s3_src 0 dc 0
vs4 s4_src 0 dc 0
vs5 s5_src 0 dc 0
vs6 s6_src 0 dc 0
vs7 s7_src 0 dc 0
vs8 s8_src 0 dc 0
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

* RING INPUT
* The cascoded diode of ring_osc and the branch that biases its cascode.
xdcasc ring_in vcas dmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in ring_osc
xdiode dmid ring_in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in ring_osc
xcasref pref ring_in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in ring_osc
xcasp1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in ring_osc
xcasp2 vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in ring_osc
xcasd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in ring_osc

.control
set num_threads=1

* CODES
* Code 0 and 255 set the LSB, and each pair 16k-1, 16k is one major carry.
* The currents are kept in the const plot, which is current before the first
* analysis, because every op makes a new plot.
let amps = vector(256)*0
op
let supply = v(vdd)
set rail = $&supply
let const.amps[0] = i(vmeas)

foreach code 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127 128 143 144 159 160 175 176 191 192 207 208 223 224 239 240 255
  let divisor = 1
  foreach bit 0 1 2 3
    let level = $rail*(floor($code/divisor) - 2*floor($code/(2*divisor)))
    set drive = $&level
    alter vd$bit dc = $drive
    let divisor = 2*divisor
  end
  foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = $rail*(floor($code/16) ge $segment)
    set drive = $&level
    alter vs$segment dc = $drive
  end
  op
  let const.amps[$code] = i(vmeas)
end
setplot const

* STEP ERRORS
let lsb = (amps[255] - amps[0])/255
let carry_lsb = -1
let carry_code = -1
if lsb > 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let upper = 16*$k
    let error = abs((amps[upper] - amps[upper - 1])/lsb - 1)
    if error > carry_lsb
      let carry_lsb = error
      let carry_code = upper
    end
  end
end

* A reversed or dead DAC leaves no figure, so the row fails.
let lsb_na = lsb*1e9
echo "lsb_na = $&lsb_na"
if carry_lsb >= 0
  echo "carry_lsb = $&carry_lsb"
  echo "carry_code = $&carry_code"
end
.endc
.end
