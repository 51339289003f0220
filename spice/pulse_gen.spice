.subckt pulse_gen ref_in inj_en pulse pd_clk refclk vdd vss

* INPUT SQUARER
xin1 ref_n ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the pad load light
xin2 ref_n ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n, mobility
xin3 ref_buf ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fans out to three gates
xin4 ref_buf ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n, mobility
cref_n ref_n vss 2f
cref_buf ref_buf vss 4f

* REFCLK DRIVER
xrc1 refclk_n ref_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper step ~3
xrc2 refclk_n ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n, mobility
xrc3 refclk refclk_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 25 fF load under 100 ps
xrc4 refclk refclk_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x n, mobility
crefclk_n refclk_n vss 2f

* INJECTION GATE
xng1 gate_n ref_buf gate_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x stack, fast fall
xng2 gate_s inj_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x stack, fast fall
xng3 gate_n ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the stack
xng4 gate_n inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the stack
cgate_n gate_n vss 2f

* PULSE DRIVER
xpd1 pulse gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the pd_clk driver
xpd2 pulse gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the pd_clk driver

* DETECTOR CLOCK GATE
* A copy of the injection gate with its enable tied high, so pd_clk is never
* gated and both paths share the same upstream delay.
xnd1 detect_n ref_buf detect_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xng1
xnd2 detect_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xng2
xnd3 detect_n ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xng3
xnd4 detect_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xng4, kept off
cdetect_n detect_n vss 2f

* DELAY CHAIN
* The injection's zero sits near the middle of the pulse, so pd_clk passes a
* copy of the ring's pulse-width chain and follows the pulse width over
* corners. xdcap trims the rest, about 10 ps for each um of its l at tt.
* The first inverter copies the pulse driver, so the two gates see the same
* load.
xdl1 delay_mid detect_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xpd1
xdl2 delay_mid detect_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xpd2
xdcap delay_mid vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=24 $ balances the detector zero between ss_hot and ff_cold
xwidth1n width1 delay_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdly1n
xwidth1p width1 delay_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xdly1p
xwidth2n width2 width1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdly2n
xwidth2p width2 width1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xdly2p
xwidth3n delay_n width2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdly3n
xwidth3p delay_n width2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xdly3p
cdelay_mid delay_mid vss 2f
cwidth1 width1 vss 1f
cwidth2 width2 vss 1f
cdelay_n delay_n vss 2f

* PD_CLK DRIVER
xpc1 pd_clk delay_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xpd1
xpc2 pd_clk delay_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xpd2

.ends
