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
* kit's ss and ff Vt shift grows as a device narrows, so the two lowest bits are
* stacks of 1.68 um devices rather than single narrow ones. The low bits then
* hold within 0.1 LSB of a segment at every corner.
xw0a c0 vpw w0a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 1 unit as four in series
xw0b w0a vpw w0b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ as xw0a
xw0c w0b vpw w0c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ as xw0a
xw0d w0c vpw vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ as xw0a
xw1a c1 vpw w1a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 2 units as two in series
xw1b w1a vpw vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ as xw1a
xw2 c2 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 4 units
xw3 c3 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=20 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ 8 units

* SEGMENT WEIGHTS
xu1 u1 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ 16 units, as the segments below
xu2 u2 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu3 u3 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu4 u4 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu5 u5 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu6 u6 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu7 u7 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu8 u8 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu9 u9 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu10 u10 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu11 u11 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu12 u12 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu13 u13 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu14 u14 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1
xu15 u15 vpw vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ as xu1

* BIT INVERTERS
xin0 e0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip0 e0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin1 e1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip1 e1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin2 e2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip2 e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xin3 e3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one switch gate
xip3 e3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* THERMOMETER DECODER
* bit pair thermometers
xnahi1 nhi1 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnbhi1 nhi1 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpahi1 sphi1 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpbhi1 nhi1 d6 sphi1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnihi1 hi1 nhi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpihi1 hi1 nhi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnahi3 nhi3 d7 snhi3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnbhi3 snhi3 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpahi3 nhi3 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpbhi3 nhi3 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnihi3 hi3 nhi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpihi3 hi3 nhi3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnalo1 nlo1 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnblo1 nlo1 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpalo1 splo1 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpblo1 nlo1 d4 splo1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnilo1 lo1 nlo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpilo1 lo1 nlo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnalo3 nlo3 d5 snlo3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnblo3 snlo3 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpalo3 nlo3 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpblo3 nlo3 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnilo3 lo3 nlo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpilo3 lo3 nlo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnioff8 off8 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpioff8 off8 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* segment enables
xna1 off1 hi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb1 off1 lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa1 sp1 hi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb1 off1 lo1 sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni1 on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi1 on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna2 off2 hi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb2 off2 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa2 sp2 hi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb2 off2 d5 sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni2 on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi2 on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna3 off3 hi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb3 off3 lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa3 sp3 hi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb3 off3 lo3 sp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni3 on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi3 on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna5 off5 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb5 off5 hi1 sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnc5 sn5 lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb5 sp5 hi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpc5 sp5 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa5 off5 d7 sp5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni5 on5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi5 on5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna6 off6 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb6 off6 hi1 sn6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnc6 sn6 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb6 sp6 hi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpc6 sp6 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa6 off6 d7 sp6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni6 on6 off6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi6 on6 off6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna7 off7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb7 off7 hi1 sn7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnc7 sn7 lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb7 sp7 hi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpc7 sp7 lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa7 off7 d7 sp7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni7 on7 off7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi7 on7 off7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna9 off9 hi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb9 off9 d7 sn9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnc9 sn9 lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb9 sp9 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpc9 sp9 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa9 off9 hi3 sp9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni9 on9 off9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi9 on9 off9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna10 off10 hi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb10 off10 d7 sn10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnc10 sn10 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb10 sp10 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpc10 sp10 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa10 off10 hi3 sp10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni10 on10 off10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi10 on10 off10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna11 off11 hi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb11 off11 d7 sn11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnc11 sn11 lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb11 sp11 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpc11 sp11 lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa11 off11 hi3 sp11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni11 on11 off11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi11 on11 off11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna13 off13 hi3 sn13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb13 sn13 lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa13 off13 hi3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb13 off13 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni13 on13 off13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi13 on13 off13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna14 off14 hi3 sn14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb14 sn14 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa14 off14 hi3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb14 off14 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni14 on14 off14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi14 on14 off14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xna15 off15 hi3 sn15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb15 sn15 lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa15 off15 hi3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb15 off15 lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xni15 on15 off15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpi15 on15 off15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* STEERING SWITCHES
xso0 c0 e0 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd0 c0 d0 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso1 c1 e1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd1 c1 d1 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso2 c2 e2 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd2 c2 d2 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xso3 c3 e3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsd3 c3 d3 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou1 u1 off1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu1 u1 on1 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou2 u2 off2 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu2 u2 on2 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou3 u3 off3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu3 u3 on3 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou4 u4 nhi1 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu4 u4 hi1 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou5 u5 off5 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu5 u5 on5 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou6 u6 off6 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu6 u6 on6 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou7 u7 off7 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu7 u7 on7 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou8 u8 off8 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu8 u8 d7 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou9 u9 off9 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu9 u9 on9 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou10 u10 off10 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu10 u10 on10 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou11 u11 off11 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu11 u11 on11 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou12 u12 nhi3 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu12 u12 hi3 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou13 u13 off13 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu13 u13 on13 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou14 u14 off14 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu14 u14 on14 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsou15 u15 off15 sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xsdu15 u15 on15 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* CASCODES
* The dump cascode holds dump within about 10 mV of sum, so a weight's drain
* hardly moves when it is steered.
xcm itune vcas sum vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 nf=12 ad=2.088 as=2.436 pd=17.88 ps=20.86 $ wide lvt, low impedance at sum
xcd vss vcas dump vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76 $ matches dump to sum
csum sum vss 10f $ wire across the weights
cdump dump vss 10f $ wire across the weights

.ends
