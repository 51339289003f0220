.subckt merilo ref_in clk_out refclk divclk late
+ inj_en_in b0_in b1_in b2_in d0_in d1_in d2_in d3_in
+ s1_in s2_in s3_in s4_in s5_in s6_in s7_in s8_in s9_in s10_in s11_in s12_in s13_in s14_in s15_in
+ n0_in n1_in n2_in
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
xs1 s1_in vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2
xs2 s2_in vss vss vdd vdd s2 sky130_fd_sc_hd__buf_2
xs3 s3_in vss vss vdd vdd s3 sky130_fd_sc_hd__buf_2
xs4 s4_in vss vss vdd vdd s4 sky130_fd_sc_hd__buf_2
xs5 s5_in vss vss vdd vdd s5 sky130_fd_sc_hd__buf_2
xs6 s6_in vss vss vdd vdd s6 sky130_fd_sc_hd__buf_2
xs7 s7_in vss vss vdd vdd s7 sky130_fd_sc_hd__buf_2
xs8 s8_in vss vss vdd vdd s8 sky130_fd_sc_hd__buf_2
xs9 s9_in vss vss vdd vdd s9 sky130_fd_sc_hd__buf_2
xs10 s10_in vss vss vdd vdd s10 sky130_fd_sc_hd__buf_2
xs11 s11_in vss vss vdd vdd s11 sky130_fd_sc_hd__buf_2
xs12 s12_in vss vss vdd vdd s12 sky130_fd_sc_hd__buf_2
xs13 s13_in vss vss vdd vdd s13 sky130_fd_sc_hd__buf_2
xs14 s14_in vss vss vdd vdd s14 sky130_fd_sc_hd__buf_2
xs15 s15_in vss vss vdd vdd s15 sky130_fd_sc_hd__buf_2
xn0 n0_in vss vss vdd vdd n0 sky130_fd_sc_hd__buf_2
xn1 n1_in vss vss vdd vdd n1 sky130_fd_sc_hd__buf_2
xn2 n2_in vss vss vdd vdd n2 sky130_fd_sc_hd__buf_2

* BLOCKS
xpulse ref_in inj_en b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss pulse_gen
xring gate b0 b1 b2 itune vcas q0 q1 ph0 ph2 vddr vdd vss ring_osc
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vdd vss tune_dac
xdiv q1 n0 n1 n2 divclk vdd vss divider
xpd pd_clk ph2 ph0 refclk late vdd vss phase_detector
xout q0 clk_out vdd vss output_buffer

* WIRES BETWEEN BLOCKS
cw_pd pd_clk vss 5f
cw_refclk refclk vss 8f
cw_itune itune vss 10f
cw_divclk divclk vss 5f
cw_late late vss 3f
.ends merilo
