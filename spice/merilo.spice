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
xdac d0 d1 d2 d3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 itune vcas vdd vss tune_dac
xdiv q1 n0 n1 n2 divclk vdd vss divider
xpd pd_clk ph2 ph0 refclk late vdd vss phase_detector
xout q0 clk_out vdd vss output_buffer

* WIRES BETWEEN BLOCKS
xwires gate vcas itune ph0 ph2 q0 q1 pd_clk refclk divclk late inj_en b0 b1 b2 d0 d1 d2 d3
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 n0 n1 n2 vss merilo_wires
.ends merilo

* Lengths from the placement in the design notes (Placement and wires between
* the blocks), at 0.09 fF/um on met3 and 0.08 fF/um on met2. ph1 carries its
* matching 10 um stub inside the drawn ring.
* The inject and zero benches load the ring with this same subcircuit.
.subckt merilo_wires gate vcas itune ph0 ph2 q0 q1 pd_clk refclk divclk late inj_en b0 b1 b2 d0 d1 d2 d3
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 n0 n1 n2 vss
cw_gate gate vss 1.8f $ 20 um met3
cw_vcas vcas vss 5f $ 55 um met3
cw_itune itune vss 10f $ 110 um met3
cw_ph0 ph0 vss 0.9f $ 10 um met3 to the detector
cw_ph2 ph2 vss 0.9f $ 10 um met3 to the detector
cw_q0 q0 vss 2.7f $ 30 um met3
cw_q1 q1 vss 2.7f $ 30 um met3
cw_pd pd_clk vss 5f $ 55 um met3
cw_refclk refclk vss 8f $ 100 um met2
cw_divclk divclk vss 5f $ 60 um met2
cw_late late vss 3f $ 35 um met2
cw_inj inj_en vss 3.2f $ 40 um met2
cw_b0 b0 vss 4.8f $ 60 um met2
cw_b1 b1 vss 4.8f
cw_b2 b2 vss 4.8f
cw_d0 d0 vss 2.4f $ 30 um met2
cw_d1 d1 vss 2.4f
cw_d2 d2 vss 2.4f
cw_d3 d3 vss 2.4f
cw_s1 s1 vss 2.4f
cw_s2 s2 vss 2.4f
cw_s3 s3 vss 2.4f
cw_s4 s4 vss 2.4f
cw_s5 s5 vss 2.4f
cw_s6 s6 vss 2.4f
cw_s7 s7 vss 2.4f
cw_s8 s8 vss 2.4f
cw_s9 s9 vss 2.4f
cw_s10 s10 vss 2.4f
cw_s11 s11 vss 2.4f
cw_s12 s12 vss 2.4f
cw_s13 s13 vss 2.4f
cw_s14 s14 vss 2.4f
cw_s15 s15 vss 2.4f
cw_n0 n0 vss 4f $ 50 um met2
cw_n1 n1 vss 4f
cw_n2 n2 vss 4f
.ends merilo_wires
