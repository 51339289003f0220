.subckt ring_osc gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss
* Devices only: layout/ring_osc.py draws this cell, LVS matches it device for
* device, and its extraction carries the wiring.

* TAIL BIAS
* xdcasc copies the tail cascode onto the diode, so the 13.5x mirror holds with
* the tail at only 0.15 V. At ss, 1.71 V and -40 C vgnd falls to about 0.35 V.
xdcasc itune vcas dmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1/13.5 of xcasc
xdiode dmid itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, itune near 0.7 V at 30 uA
xcasref pref itune vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, bias branch current
xcasp1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, mirror only
xcasp2 vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xcasp1
xcasd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same length as xcasc at ~20x its density, tmid ~0.17 V
xtail tmid itune vss vss sky130_fd_pr__nfet_01v8 w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 13.5x unit (18 x 12 um), for the extracted ring's top band; near weak inversion
xcasc vgnd vcas tmid vss sky130_fd_pr__nfet_01v8 w=216 l=0.25 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ as xtail; short, saturated down to vgnd ~0.3 V
* The decap only smooths the ring's own ripple on vgnd. At 1 pF vgnd follows a
* code or band step within a few ns.
xdecap vgnd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF
xitunecap itune vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ~0.5 pF, absorbs the kick of the replica tail in pulse_gen
xvcascap vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xitunecap

* RING
* Inverter k drives ph(k+1). Minimum length because a 2x-length ring with
* the same current cannot reach the top band; its flicker is high-passed by
* the injection.
xn0 ph1 ph0 vgnd vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=16.08 ps=16.08 $ sets vgnd; still starts at ss, 1.71 V and -40 C
xp0 ph1 ph0 vddr vddr sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ph0 high ~48% of the cycle at tt
xn1 ph2 ph1 vgnd vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=16.08 ps=16.08 $ as xn0
xp1 ph2 ph1 vddr vddr sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xp0
xn2 ph0 ph2 vgnd vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=16.08 ps=16.08 $ as xn0
xp2 ph0 ph2 vddr vddr sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xp0

* BAND BANK
xband00 ph0 bank00 sky130_fd_pr__cap_mim_m3_1 w=4.22 l=1.8 $ 1C, ~17 fF
xband01 ph0 bank01 sky130_fd_pr__cap_mim_m3_1 w=8.59 l=1.8 $ 2C
xband02a ph0 bank02 sky130_fd_pr__cap_mim_m3_1 w=8.665 l=1.8 $ 4C in two plates, so the slice stays as narrow as the 2C
xband02b ph0 bank02 sky130_fd_pr__cap_mim_m3_1 w=8.665 l=1.8 $ second half of 4C
xsw00 bank00 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron*C well under a stage delay
xsw01 bank01 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x xsw00
xsw02 bank02 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x xsw00
xband10 ph1 bank10 sky130_fd_pr__cap_mim_m3_1 w=4.22 l=1.8 $ as xband00
xband11 ph1 bank11 sky130_fd_pr__cap_mim_m3_1 w=8.59 l=1.8 $ as xband01
xband12a ph1 bank12 sky130_fd_pr__cap_mim_m3_1 w=8.665 l=1.8 $ as xband02a
xband12b ph1 bank12 sky130_fd_pr__cap_mim_m3_1 w=8.665 l=1.8 $ as xband02b
xsw10 bank10 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsw00
xsw11 bank11 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsw01
xsw12 bank12 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsw02
xband20 ph2 bank20 sky130_fd_pr__cap_mim_m3_1 w=4.22 l=1.8 $ as xband00
xband21 ph2 bank21 sky130_fd_pr__cap_mim_m3_1 w=8.59 l=1.8 $ as xband01
xband22a ph2 bank22 sky130_fd_pr__cap_mim_m3_1 w=8.665 l=1.8 $ as xband02a
xband22b ph2 bank22 sky130_fd_pr__cap_mim_m3_1 w=8.665 l=1.8 $ as xband02b
xsw20 bank20 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsw00
xsw21 bank21 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsw01
xsw22 bank22 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsw02

* OFF PLATE HOLDS
* A plate whose switch is off would float, and the ring pumps it through the
* switch's junction whenever it dips below vss, so the ring sped up for over
* 600 ns after a start. Each PMOS ties its plate to the plate's own ring node
* while the band bit is low and is off while the switch conducts, so it never
* loads the ring through an on switch.
xhold00 bank00 b0 ph0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least junction on the node; evens the plate in a few cycles
xhold01 bank01 b1 ph0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00
xhold02 bank02 b2 ph0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00
xhold10 bank10 b0 ph1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00
xhold11 bank11 b1 ph1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00
xhold12 bank12 b2 ph1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00
xhold20 bank20 b0 ph2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00
xhold21 bank21 b1 ph2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00
xhold22 bank22 b2 ph2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold00

* INJECTION SWITCH
* Across xn2/xp2, acting where ph2 falls and ph0 rises near 0.7 V: a late ring
* has ph2 still high and ph0 still low, so the switch pulls both toward the
* crossing, and an early ring is pulled back the same way.
* xinjser conducts only while ph1 is high, which it is around that crossing
* and not around the other one near 1.45 V, so the ring has one lock point.
* Its gate is ph1 itself because the restored q1 lags ph1 by 100 to 200 ps.
* The idle copies close the loop ph0-ph1-ph2, so every node carries two
* switch diffusions and one series gate.
xinj ph2 gate injmid vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ with xinjser, beta 0.73 (ss_hot) to 1.10 (ff_cold) on the extracted ring
xinjser injmid ph1 ph0 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ as xinj
xidle0 ph0 vss idlemid0 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ copy of xinj, held off
xidleser0 idlemid0 ph2 ph1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ copy of xinjser
xidle1 ph1 vss idlemid1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ copy of xinj, held off
xidleser1 idlemid1 ph0 ph2 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ copy of xinjser

* LEVEL RESTORERS
* The ring's low level is vgnd, not vss. The first inverter's NMOS sits
* just below threshold at vgnd, and its PMOS is sized to win there. q2 drives
* nothing: it stays so that ph2 is loaded as ph0 and ph1 are, and ph1 carries a
* copy of the detector's input device, which ph0 and ph2 drive. The copy's drain
* and source sit at vdd, as the precharged detector's do outside its window, so
* its channel stays off instead of inverting whenever ph1 is high.
xra0 qa0 ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only subthreshold current at vgnd
xrp0 qa0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.5x n, lifts the trip point toward mid-swing
xrb0 q0 qa0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next block
xrq0 q0 qa0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n, mobility
xra1 qa1 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xra0
xrp1 qa1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrp0
xrb1 q1 qa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrb0
xrq1 q1 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xrq0
xra2 qa2 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xra0
xrp2 qa2 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrp0
xrb2 q2 qa2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrb0
xrq2 q2 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xrq0
xdetload vdd ph1 vdd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the detector's xinp

.ends
