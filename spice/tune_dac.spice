.subckt tune_dac d0 d1 d2 d3 d4 d5 d6 d7 itune vdd vss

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
xma vpf vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 2 units
xdf vpf vpf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ quarter of xmf
xmb vpw vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ 3.5 units, sets a 1.3x span in frequency
xdw vpw vpw vdd vdd sky130_fd_pr__pfet_01v8 w=107.52 l=20 nf=256 ad=15.5904 as=15.7122 pd=181.76 ps=183.18 $ 256 weight units, gm for settling
xmc vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half unit
xdc vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, leaves 0.4 V on the sources

* WEIGHT BIAS BOOST
* The weight gates hold about 24 pF, too much for xmb alone to slew within the
* start-up budget.
* xbst pulls vpw down until the replica outruns the kick sink, then lets go.
xwr kick vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ 16 weight units
xmk kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 uA, under xwr at every corner
xbst vss kick vpw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, still strong near the final vpw

* FIXED CURRENT
xmf sum vpf vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ ~29 uA at tt, low vdsat

* BINARY WEIGHTS
* Every finger is 0.42 x 20 um, so each weight sits in the same model bin. The
* kit's ss and ff Vt shift scales with total W, though, which moves the major
* carry by about +0.16 LSB at ss_hot and -0.28 LSB at ff_cold.
xw0 c0 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit, 0.04 uA
xw1 c1 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ 2 units
xw2 c2 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 4 units
xw3 c3 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=20 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ 8 units
xw4 c4 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ 16 units
xw5 c5 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=20 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ 32 units
xw6 c6 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=20 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86 $ 64 units
xw7 c7 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=20 nf=128 ad=7.7952 as=7.917 pd=90.88 ps=92.3 $ 128 units, area for the major carry

* BIT INVERTERS
xin0 e0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip0 e0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin1 e1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip1 e1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin2 e2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip2 e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin3 e3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip3 e3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin4 e4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip4 e4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin5 e5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip5 e5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin6 e6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip6 e6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin7 e7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip7 e7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* STEERING SWITCHES
xso0 c0 e0 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd0 c0 d0 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso1 c1 e1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd1 c1 d1 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso2 c2 e2 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd2 c2 d2 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso3 c3 e3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd3 c3 d3 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso4 c4 e4 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd4 c4 d4 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso5 c5 e5 sum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit current
xsd5 c5 d5 dump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xso5
xso6 c6 e6 sum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit current
xsd6 c6 d6 dump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xso6
xso7 c7 e7 sum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast charge of the big c7
xsd7 c7 d7 dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xso7

* CASCODES
* The dump cascode is sized so that dump sits within about 10 mV of sum at mid-code.
* c7 then hardly moves at the 127/128 carry, which keeps the glitch short.
xcm itune vcas sum vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 nf=12 ad=2.088 as=2.436 pd=17.88 ps=20.86 $ wide lvt, low impedance at sum
xcd vss vcas dump vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76 $ matches dump to sum
csum sum vss 10f $ wire across the weights
cdump dump vss 10f $ wire across the weights

.ends
