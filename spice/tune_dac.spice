.subckt tune_dac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ itune vcas vdd vss

* PTAT CORE
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ weak inversion at 3.9 uA
xmn2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ 8x xmn1
xrc rs vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm, sets the core current
xmp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long, mirror accuracy
xmp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same as xmp1

* START-UP
xms1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest pull-up, 0.5 uA
xms2 su vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the core current, still wins at -40 C
xms3 vdd su vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts vn from vdd, so it never shorts the mirror

* CTAT BRANCH
* va carries the core current less VGS/R in xra, so a mirror of xna taken
* from a larger copy of the core current leaves a VGS/R share in the sum.
xmp3 va vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1x core
xna va va vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ near weak inversion, steep VGS over temperature
xra va vss vss sky130_fd_pr__res_high_po_0p35 l=300 $ about 0.28 Mohm, takes ~60% of the copy

* BIAS SUM
xmp4 vbn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=2 nf=4 ad=1.2325 as=1.8488 pd=9.66 ps=14.49 $ 2.125x core, sets the lean over temperature
xnc vbn va vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2x xna
xnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=0.87 as=0.87 pd=13.74 ps=13.74 $ 1.25x xmn1, sets the unit current

* BIAS BRANCHES
xma vpfd vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ 8 units, slews the filter cap within the start-up budget
xdf vpfd vpfd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ quarter of xmf
xmb vpwd vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ 3.5 units, sets a 1.3x span in frequency
xdw vpwd vpwd vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=10 nf=64 ad=7.7952 as=7.9171 pd=62.72 ps=63.98 $ 64 weight units, gm for settling
xmc pcas vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half unit
xdc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, leaves 0.4 V on the sources
xcpc vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=10 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ ~2 pF, keeps xmc's noise off sum above 10 MHz

* WEIGHT BIAS BOOST
* The weight gates hold about 24 pF, too much for xmb alone to slew within the
* start-up budget.
* xbst pulls vpwd down until the replica outruns the kick sink, then lets go.
xwr kick vpwd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=5.68 ps=7.1 $ 4 weight units
xmk kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 uA, under xwr at every corner
xbst vss kick vpwd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, still strong near the final vpw

* FIXED CURRENT
xmf sum vpf vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=2 nf=66 ad=19.14 as=19.72 pd=151.14 ps=155.72 $ 4.125x xdf, ~120 uA at tt, low vdsat; the extra 3% keeps the top band above 1.2 GHz at ss, 1.71 V, -40 C

* BIAS FILTERS
* The bias core's and branches' noise reaches the ring's tail unfiltered up
* to about 10 MHz, where the injection no longer removes it. Each gate line is
* fed through a resistor that, with the line's own gates and a cap, puts a pole
* near 100 kHz. A start-up that waited on these poles would take 10 us, so
* each resistor is shorted until the timer below runs out.
xrpw vpwd vpw vss sky130_fd_pr__res_high_po_0p35 l=64 $ ~66 kohm with the weights' 24 pF
xrpf vpfd vpf vss sky130_fd_pr__res_high_po_0p35 l=128 $ ~134 kohm with xmf's gates and xcpf, 12 pF
xcpf vdd vpf vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=10 nf=12 ad=17.4 as=17.4 pd=122.4 ps=122.4 $ ~10 pF, inverted at the line's 1.2 V
xspw vpwd timer vpw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts xrpw during start-up
xspf vpfd timer vpf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts xrpf during start-up

* FILTER TIMER
* timer starts at vdd through its cap and falls once the core conducts, about
* 5 us after the supply ramp at tt. The switches turn off over about a microsecond
* as it passes their threshold, so their channel charge leaves through the
* diodes and barely moves the filtered lines.
xtsink timer vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ~0.1 uA
xtcap timer vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF

* BINARY WEIGHTS
* Every finger is 0.84 x 10 um, so each weight sits in the same model bin. The
* kit's ss and ff Vt shift grows as a device narrows, so the two lowest bits are
* stacks of 3.36 um devices rather than single narrow ones. The low bits then
* hold within 0.1 LSB of a segment at every corner.
xw0a c0 vpw w0a vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=2.84 ps=4.26 $ 1 unit as four in series
xw0b w0a vpw w0b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=2.84 ps=4.26 $ as xw0a
xw0c w0b vpw w0c vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=2.84 ps=4.26 $ as xw0a
xw0d w0c vpw vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=2.84 ps=4.26 $ as xw0a
xw1a c1 vpw w1a vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=2.84 ps=4.26 $ 2 units as two in series
xw1b w1a vpw vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=2.84 ps=4.26 $ as xw1a
xw2 c2 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=4 ad=0.4872 as=0.7308 pd=2.84 ps=4.26 $ 4 units
xw3 c3 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=10 nf=8 ad=0.9744 as=1.218 pd=5.68 ps=7.1 $ 8 units

* SEGMENT WEIGHTS
xu1 u1 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ 16 units, as the segments below
xu2 u2 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu3 u3 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu4 u4 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu5 u5 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu6 u6 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu7 u7 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu8 u8 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu9 u9 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu10 u10 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu11 u11 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu12 u12 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu13 u13 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu14 u14 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1
xu15 u15 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=16 ad=1.9488 as=2.1924 pd=11.36 ps=12.78 $ as xu1

* BIT INVERTERS
xin0 e0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip0 e0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin1 e1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip1 e1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin2 e2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip2 e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin3 e3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip3 e3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* SEGMENT INVERTERS
xins1 ns1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips1 ns1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins2 ns2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips2 ns2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins3 ns3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips3 ns3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins4 ns4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips4 ns4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins5 ns5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips5 ns5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins6 ns6 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips6 ns6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins7 ns7 s7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips7 ns7 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins8 ns8 s8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips8 ns8 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins9 ns9 s9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips9 ns9 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins10 ns10 s10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips10 ns10 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins11 ns11 s11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips11 ns11 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins12 ns12 s12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips12 ns12 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins13 ns13 s13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips13 ns13 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins14 ns14 s14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips14 ns14 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xins15 ns15 s15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xips15 ns15 s15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* STEERING SWITCHES
* A switch's gate and channel charge reaches itune on every code step, and
* 0.2 fC is worth 4 ns of one LSB. A dummy on sum, driven by the opposite
* phase, takes most of it back. The switches are long enough that the rest
* still leads the step a little, which offsets part of the lag of the ring's
* itune node.
xso0 c0 e0 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, leaves a small net charge in the step's direction
xsd0 c0 d0 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0, so the drain sees the same charge from both sides
xdm0 sum d0 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, source and drain on sum, takes back the switch's charge
xso1 c1 e1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsd1 c1 d1 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdm1 sum d1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xso2 c2 e2 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsd2 c2 d2 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdm2 sum d2 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xso3 c3 e3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsd3 c3 d3 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdm3 sum d3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou1 u1 ns1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu1 u1 s1 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu1 sum s1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou2 u2 ns2 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu2 u2 s2 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu2 sum s2 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou3 u3 ns3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu3 u3 s3 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu3 sum s3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou4 u4 ns4 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu4 u4 s4 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu4 sum s4 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou5 u5 ns5 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu5 u5 s5 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu5 sum s5 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou6 u6 ns6 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu6 u6 s6 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu6 sum s6 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou7 u7 ns7 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu7 u7 s7 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu7 sum s7 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou8 u8 ns8 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu8 u8 s8 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu8 sum s8 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou9 u9 ns9 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu9 u9 s9 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu9 sum s9 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou10 u10 ns10 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu10 u10 s10 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu10 sum s10 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou11 u11 ns11 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu11 u11 s11 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu11 sum s11 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou12 u12 ns12 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu12 u12 s12 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu12 sum s12 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou13 u13 ns13 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu13 u13 s13 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu13 sum s13 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou14 u14 ns14 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu14 u14 s14 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu14 sum s14 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0
xsou15 u15 ns15 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xso0
xsdu15 u15 s15 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsd0
xdmu15 sum s15 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdm0

* CASCODES
xcm itune pcas sum vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=0.35 nf=48 ad=8.352 as=8.7 pd=71.52 ps=74.5 $ wide lvt, low impedance at sum
xcd vss dump_gate dump vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=0.35 nf=48 ad=8.352 as=8.7 pd=71.52 ps=74.5 $ as xcm, so its gate sits within the amplifier's range

* TAIL DIODE SHARE
* Three quarters of the ring's tail diode sits here, so the DAC runs at four
* times the current that the ring's own diode pair takes. The diode's noise
* power relative to its current falls by four, and the tail copies that
* relative noise to the ring.
xdshc itune vcas dshm vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=6 ad=6.96 as=6.96 pd=55.74 ps=55.74 $ 3x the ring's xdcasc
xdsh dshm itune vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=6.96 pd=55.74 ps=55.74 $ 3x the ring's xdiode, same finger

* DUMP TRACKING
* A weight's drain moves by the difference between dump and sum when it is
* steered, and the charge on it reaches itune. A plain cascode from vcas would
* leave dump 2.5 mV below sum at tt and 5 to 13 mV above it at ss_hot,
* changing with the code. This amplifier holds dump within about 1 mV of sum
* from code 0 to 200 at the three corners. It loses hold near code 255, where
* dump carries almost no current.
xta dump_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half unit
xts dump_ref sum dump_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ large, for offset
xtd dump_gate dump dump_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as xts
xtr dump_ref dump_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets dump_ref near the gate level xcd needs
xto dump_gate dump_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtr
xtc dump_gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ~0.5 pF, dominant pole, xcd's follower is faster
csum sum vss 10f $ wire across the weights
cdump dump vss 10f $ wire across the weights

.ends
