.subckt output_buffer in out vdd vss

* TAPER
xs1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF on the restorer
xs1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n, mobility
xs2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper step 3.3
xs2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ taper step 3.3
xs3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ taper step 3.2
xs3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32 $ taper step 3.2
xs4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ spine fall near 90 ps
xs4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64 $ spine rise under 150 ps with margin

* WIRE
cn1 n1 vss 2f
cn2 n2 vss 3f
cn3 n3 vss 5f

.ends
