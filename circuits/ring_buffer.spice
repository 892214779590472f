* Ring output buffer
.subckt ring_buffer vdd vss in out

* Input stage
xmp1 m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 fF on the ring, under 5 % of a stage load
xmn1 m1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet twice the nfet for a mid-supply threshold
cw_m1 m1 vss 1f $ wire estimate

* Taper by three
xmp2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 3, below the FO4 delay of 65 ps
xmn2 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3
cw_m2 m2 vss 1f $ wire estimate

* Output stage
xmp3 out m2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ drives divider, clock buffer and 10 fF of route with 20 to 80 % edges near 30 ps
xmn3 out m2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout 3
.ends ring_buffer
