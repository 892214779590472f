* bias beta multiplier
.subckt bias vdd vss ibias_cp ibias_buf ibias_dtc

* core mirror
xmpa vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 12 at 10 uA, L 1 to match the pair
xmpb vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode, same as xmpa

* core nfets, 1:4
xmna vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 13 at 10 uA, moderate inversion
xmnb1 vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
xmnb2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmnb3 vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmnb4 vp vn vs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xr vs vss vss sky130_fd_pr__res_high_po_0p35 l=6.2 $ sets 10 uA from the VGS difference of the pair

* start-up
xmsp ns vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmss ns vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmna, overpowers the pull-up once vn is up
xmsk vp ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, pulls vp low while the core is off

* outputs
xmo1 ibias_cp vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xmna
xmo2 ibias_buf vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xmna
xmo3 ibias_dtc vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xmna

* wire loads
cw_vn vn vss 3f $ wire estimate
cw_vp vp vss 1f $ wire estimate
cw_vs vs vss 0.5f $ wire estimate
cw_ns ns vss 0.5f $ wire estimate
.ends bias
