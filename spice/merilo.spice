.subckt merilo ref_in clk_out refclk divclk late
+ inj_en_in b0_in b1_in b2_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in n0_in n1_in n2_in
+ vdd vddr vss

* LOGIC INTERFACE
xinj inj_en_in vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2
xb0 b0_in vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xb1 b1_in vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xb2 b2_in vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xd0 d0_in vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xd1 d1_in vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xd2 d2_in vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xd3 d3_in vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xd4 d4_in vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xd5 d5_in vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xd6 d6_in vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xd7 d7_in vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xn0 n0_in vss vss vdd vdd n0 sky130_fd_sc_hd__buf_2
xn1 n1_in vss vss vdd vdd n1 sky130_fd_sc_hd__buf_2
xn2 n2_in vss vss vdd vdd n2 sky130_fd_sc_hd__buf_2

* BLOCKS
xpulse ref_in inj_en pulse pd_clk refclk vdd vss pulse_gen
xring pulse b0 b1 b2 itune q0 q1 q2 vddr vdd vss ring_osc
xdac d0 d1 d2 d3 d4 d5 d6 d7 itune vdd vss tune_dac
xdiv q1 n0 n1 n2 divclk vdd vss divider
xpd pd_clk q2 refclk late vdd vss phase_detector
xout q0 clk_out vdd vss output_buffer

* WIRES BETWEEN BLOCKS
cw_pulse pulse vss 5f
cw_pd pd_clk vss 5f
cw_refclk refclk vss 8f
cw_itune itune vss 10f
cw_divclk divclk vss 5f
cw_late late vss 3f
.ends merilo
