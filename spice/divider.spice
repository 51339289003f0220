.subckt divider clk n0 n1 n2 div vdd vss

* FIRST CELL, CLOCKED AT FULL RATE
* toggle flop, next state nor(toggle1, n0 & delay2 & delay3 & delay1)
* The modulus from the slower cells is the AND of their delay flops, taken
* straight into the stack, since each of those is high for exactly one of its
* own input periods.
* Every stack has its program bit next to s1 and its own delay bit next to vss.
* In the other order the inner nodes, charged while n = 0, share onto s1 as it
* floats low with the clock high, and a 0.8 GHz clock miscounted at ff_cold.
xtoggle1_1 toggle1_u1 toggle1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series must charge s1 within half a clock
xtoggle1_2 toggle1_u2 delay1 toggle1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtoggle1_3 toggle1_u2 n0 toggle1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtoggle1_4 toggle1_u2 delay2 toggle1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtoggle1_5 toggle1_u2 delay3 toggle1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtoggle1_6 toggle1_s1 clk toggle1_u2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtoggle1_7 toggle1_s1 toggle1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt, whole period to act
xtoggle1_8 toggle1_s1 n0 toggle1_d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt, whole period to act
xtoggle1_9 toggle1_d1 delay2 toggle1_d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt, whole period to act
xtoggle1_10 toggle1_d2 delay3 toggle1_d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt, whole period to act
xtoggle1_11 toggle1_d3 delay1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt, whole period to act
xtoggle1_12 toggle1_s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge in half a clock
xtoggle1_13 toggle1_s2 toggle1_s1 toggle1_d4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, evaluation sets clock to output
xtoggle1_14 toggle1_d4 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, evaluation sets clock to output
xtoggle1_15 toggle1 toggle1_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise into feedback and buffer
xtoggle1_16 toggle1 clk toggle1_d5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, stacked fall
xtoggle1_17 toggle1_d5 toggle1_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, stacked fall

* output buffer, clock for the second cell
xbuffer1_1 toggle1_n toggle1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt, light load
xbuffer1_2 toggle1_n toggle1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balanced edges
xbuffer1_3 clk2 toggle1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight clock gates
xbuffer1_4 clk2 toggle1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for balanced edges

* delay flop, delay1 follows toggle1 one clock late
xdelay1_1 delay1_u1 toggle1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series charge s1 in half a clock
xdelay1_2 delay1_s1 clk delay1_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xdelay1_3 delay1_s1 toggle1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay1_4 delay1_s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge in half a clock
xdelay1_5 delay1_s2 delay1_s1 delay1_d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, evaluation sets clock to output
xdelay1_6 delay1_d1 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, evaluation sets clock to output
xdelay1_7 delay1 delay1_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the toggle stack
xdelay1_8 delay1 clk delay1_d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, stacked fall
xdelay1_9 delay1_d2 delay1_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, stacked fall

* SECOND CELL
* toggle flop, next state nor(toggle2, n1 & delay3 & delay2)
xtoggle2_1 toggle2_u1 toggle2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half rate, three in series
xtoggle2_2 toggle2_u2 delay2 toggle2_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xtoggle2_3 toggle2_u2 n1 toggle2_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xtoggle2_4 toggle2_u2 delay3 toggle2_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xtoggle2_5 toggle2_s1 clk2 toggle2_u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xtoggle2_6 toggle2_s1 toggle2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle2_7 toggle2_s1 n1 toggle2_d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle2_8 toggle2_d1 delay3 toggle2_d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle2_9 toggle2_d2 delay2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle2_10 toggle2_s2 clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, half rate
xtoggle2_11 toggle2_s2 toggle2_s1 toggle2_d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle2_12 toggle2_d3 clk2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle2_13 toggle2 toggle2_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise into feedback and buffer
xtoggle2_14 toggle2 clk2 toggle2_d4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle2_15 toggle2_d4 toggle2_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt

* output buffer, clock for the third cell
xbuffer2_1 toggle2_n toggle2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xbuffer2_2 toggle2_n toggle2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balanced edges
xbuffer2_3 clk3 toggle2_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt, third cell is small
xbuffer2_4 clk3 toggle2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balanced edges

* delay flop
xdelay2_1 delay2_u1 toggle2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xdelay2_2 delay2_s1 clk2 delay2_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xdelay2_3 delay2_s1 toggle2_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay2_4 delay2_s2 clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, half rate
xdelay2_5 delay2_s2 delay2_s1 delay2_d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay2_6 delay2_d1 clk2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay2_7 delay2 delay2_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two toggle stacks
xdelay2_8 delay2 clk2 delay2_d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay2_9 delay2_d2 delay2_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt

* THIRD CELL, MODULUS INPUT TIED HIGH
* toggle flop, next state nor(toggle3, n2 & delay3)
xtoggle3_1 toggle3_u1 toggle3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xtoggle3_2 toggle3_u2 delay3 toggle3_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xtoggle3_3 toggle3_u2 n2 toggle3_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xtoggle3_4 toggle3_s1 clk3 toggle3_u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xtoggle3_5 toggle3_s1 toggle3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle3_6 toggle3_s1 n2 toggle3_d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle3_7 toggle3_d1 delay3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle3_8 toggle3_s2 clk3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, quarter rate
xtoggle3_9 toggle3_s2 toggle3_s1 toggle3_d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle3_10 toggle3_d2 clk3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle3_11 toggle3 toggle3_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, quarter rate
xtoggle3_12 toggle3 clk3 toggle3_d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xtoggle3_13 toggle3_d3 toggle3_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xbuffer3_1 toggle3_n toggle3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xbuffer3_2 toggle3_n toggle3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balanced edges

* delay flop, delay3 carries the modulus to both faster cells
xdelay3_1 delay3_u1 toggle3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xdelay3_2 delay3_s1 clk3 delay3_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xdelay3_3 delay3_s1 toggle3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay3_4 delay3_s2 clk3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, quarter rate
xdelay3_5 delay3_s2 delay3_s1 delay3_d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay3_6 delay3_d1 clk3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay3_7 delay3 delay3_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three stacks and the output
xdelay3_8 delay3 clk3 delay3_d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt
xdelay3_9 delay3_d2 delay3_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min lvt

* OUTPUT
* div rises once a division cycle, when delay3 falls
xoutput_1 div delay3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF bridge and flop pin
xoutput_2 div delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for balanced edges

* WIRE LOAD ESTIMATES
cwire_clk clk vss 2f
cwire_clk2 clk2 vss 2f
cwire_clk3 clk3 vss 2f
cwire_delay2 delay2 vss 2f
cwire_delay3 delay3 vss 3f
cwire_div div vss 1f
cwire_t1s1 toggle1_s1 vss 1f
cwire_t1s2 toggle1_s2 vss 1f
cwire_t1 toggle1 vss 1f
cwire_t1n toggle1_n vss 1f
cwire_d1s1 delay1_s1 vss 1f
cwire_d1s2 delay1_s2 vss 1f
cwire_d1 delay1 vss 1f
cwire_t2s1 toggle2_s1 vss 1f
cwire_t2s2 toggle2_s2 vss 1f
cwire_t2 toggle2 vss 1f
cwire_t2n toggle2_n vss 1f
cwire_d2s1 delay2_s1 vss 1f
cwire_d2s2 delay2_s2 vss 1f
cwire_t3s1 toggle3_s1 vss 1f
cwire_t3s2 toggle3_s2 vss 1f
cwire_t3 toggle3 vss 1f
cwire_t3n toggle3_n vss 1f
cwire_d3s1 delay3_s1 vss 1f
cwire_d3s2 delay3_s2 vss 1f
.ends
