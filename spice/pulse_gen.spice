.subckt pulse_gen ref_in inj_en b0 b1 b2 itune vcas gate pd_clk refclk vddr vdd vss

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
* The reference edge reaches the replica stage on every cycle, because pd_clk
* is formed after the replica. Injection is gated at the pulse gate's NAND.
xpb1 pulse_n ref_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper step ~3
xpb2 pulse_n ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n, mobility
xpd1 pulse pulse_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ replica input 6 fF and wire
xpd2 pulse pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n, mobility
cpulse_n pulse_n vss 2f
cpulse pulse vss 5f $ wire to the replica

* REPLICA STAGE
* A half-scale copy of one ring stage with its own half-scale tail. It must
* not share vgnd: a fall once a reference cycle on the ring's tail would take
* a node's worth of the ring's charge and pull the ring late by ~230 ps. Its
* tail idles in triode while pulse is low, so its fall starts from near vss.
* Its tail and cascode take itune and vcas through RC filters. When the
* replica fires, repgnd and reptmid jump by 0.15 to 0.2 V; tied directly, the
* gate capacitance lifted itune by 11 mV and vcas by 33 mV, which ran the ring
* 50 ps early within a ns and left 5 to 20 ps a reference cycle later.
xrepitunefilter itune repitune vss sky130_fd_pr__res_high_po_0p35 l=200 $ ~200 kohm, no DC current, 100 ns with its cap
xrepvcasfilter vcas repvcas vss sky130_fd_pr__res_high_po_0p35 l=200 $ as xrepitunefilter
xrepitunecap repitune vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ~0.5 pF, takes the kick instead of itune
xrepvcascap repvcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xrepitunecap
xreptail reptmid repitune vss vss sky130_fd_pr__nfet_01v8 w=108 l=0.5 ad=31.32 as=31.32 pd=216.58 ps=216.58 $ half of the ring's tail
xrepcasc repgnd repvcas reptmid vss sky130_fd_pr__nfet_01v8 w=108 l=0.25 ad=31.32 as=31.32 pd=216.58 ps=216.58 $ half of the ring's tail cascode
xrepn rep pulse repgnd vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 0.6 of a ring NMOS, see design notes
xrepp rep pulse vddr vddr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of a ring PMOS
xrepfix rep vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ with crep, half of a ring node's extracted wiring (about 30 fF)
xrepband0 rep repbank0 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=1.23 $ half of the ring's 1C band cap
xrepband1 rep repbank1 sky130_fd_pr__cap_mim_m3_1 w=6.02 l=1.23 $ half of the ring's 2C band cap
xrepband2 rep repbank2 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=1.23 $ half of the ring's 4C band cap
xrepsw0 repbank0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the ring's 1C band switch
xrepsw1 repbank1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the ring's 2C band switch
xrepsw2 repbank2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the ring's 4C band switch
xrephold0 repbank0 b0 rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the ring's plate holds, already minimum; keeps the first firing like the rest
xrephold1 repbank1 b1 rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xrephold0
xrephold2 repbank2 b2 rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xrephold0
xrepdn repdummy rep repgnd vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ gate load of the next ring stage, as xrepn
xrepdp repdummy rep vddr vddr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xrepdn
crep rep vss 3f
crepgnd repgnd vss 5f
creptmid reptmid vss 3f
crepdummy repdummy vss 2f
crepbank0 repbank0 vss 1f
crepbank1 repbank1 vss 1f
crepbank2 repbank2 vss 1f

* PULSE FORMING
xpra repup rep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the ring's restorer input NMOS
xprp repup rep vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the ring's restorer input PMOS
xdly1n dly1 repup vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three of these set ~95 ps width at tt
xdly1p dly1 repup vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n, mobility
xdly2n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdly1n
xdly2p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdly1p
xdly3n dly3 dly2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdly1n
xdly3p dly3 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdly1p
xnanda gate_b repup nandmid vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 3-stack, 1.25x the old 2-stack, keeps the width
xnandb nandmid dly3 nandlow vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 3-stack
xnande nandlow inj_en vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=16.08 ps=16.08 $ static enable, wide so the stack still falls fast
xnandc gate_b repup vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the stack
xnandd gate_b dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the stack
xnandf gate_b inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate off while disabled
xgaten gate gate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gate ~25 fF
xgatep gate gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x n, mobility
crepup repup vss 2f
cdly1 dly1 vss 1f
cdly2 dly2 vss 1f
cdly3 dly3 vss 1f
cnandmid nandmid vss 1f
cnandlow nandlow vss 1f
cgate_b gate_b vss 2f
cgate gate vss 3f

* DETECTOR CLOCK
* pd_clk is formed like the switch gate, from the replica's output by a copy
* of the pulse gate held enabled. The injection's zero falls where
* ph2 and ph0 cross near the gate's rising edge, not at the pulse's centre.
* The copy takes its own copy of the replica's restorer, which drives nothing
* else, so pd_clk rises about 28 ps (tt) ahead of the switch gate and the
* detector resolves before the switch has pulled ph2 and ph0 together.
* pd_clk falls two stages after the switch gate. While the detector evaluates,
* its input pair adds channel charge to ph0 and ph2, and a pd_clk held high
* for the whole reference half-cycle slowed the ring by 0.35% in that half.
xpra2 repup_pd rep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xpra, sets pd_clk's lead
xprp2 repup_pd rep vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xprp, sets pd_clk's lead
crepup_pd repup_pd vss 2f
xpdly4n pdly4 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on dly3
xpdly4p pdly4 dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, mobility
xpdly5n pdly5 pdly4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives xpcb
xpdly5p pdly5 pdly4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n, mobility
cpdly4 pdly4 vss 1f
cpdly5 pdly5 vss 1f
xpca clock_b repup_pd clockmid vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ copy of xnanda
xpcb clockmid pdly5 clocklow vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ copy of xnandb, ends pd_clk
xpce clocklow vdd vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=16.08 ps=16.08 $ copy of xnande, held on
xpcc clock_b repup_pd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnandc
xpcd clock_b pdly5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnandd
xpcf clock_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xnandf, held off
xpcgn pd_clk clock_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xgaten
xpcgp pd_clk clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xgatep
cclock_b clock_b vss 2f
cclockmid clockmid vss 1f
cclocklow clocklow vss 1f

.ends
