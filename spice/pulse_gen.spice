.subckt pulse_gen ref_in pulse refclk vdd vss

* INPUT SQUARER
xin1 ref_n ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the pad load light
xin2 ref_n ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n, mobility
xin3 ref_buf ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fans out to two gates
xin4 ref_buf ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n, mobility
cref_n ref_n vss 2f
cref_buf ref_buf vss 4f

* REFCLK DRIVER
xrc1 refclk_n ref_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper step ~3
xrc2 refclk_n ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n, mobility
xrc3 refclk refclk_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 25 fF load under 100 ps
xrc4 refclk refclk_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x n, mobility
crefclk_n refclk_n vss 2f

* PULSE DRIVER
* The reference edge reaches the replica stage in ring_osc on every cycle,
* because pd_clk is formed after the replica. Injection is gated there.
xpb1 pulse_n ref_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper step ~3
xpb2 pulse_n ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n, mobility
xpd1 pulse pulse_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ replica input 6 fF and wire
xpd2 pulse pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n, mobility
cpulse_n pulse_n vss 2f

.ends
