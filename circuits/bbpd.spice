* bbpd: bang-bang phase detector with trimmed ref delay

.subckt bbpd vdd vss ref fb t0 t1 t2 t3 t4 t5 sign

* ref delay
xmnd dly ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the trim step near 3.4 ps at tt and under 5 ps at ss_hot
xmpd dly ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores dly while ref is low
xmnr dref dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ squares the trimmed edge
xmpr dref dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the trimmed edge

* trim bit 0, 1 unit
xms0 mt0 t0 mb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ joins the two halves of each unit; off, the top half floats
xct0_0 dly mt0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb0_0 mb0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
cw_mt0 mt0 vss 0.1f $ wire estimate
cw_mb0 mb0 vss 0.1f $ wire estimate

* trim bit 1, 2 units
xms1 mt1 t1 mb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ joins the two halves of each unit; off, the top half floats
xct1_0 dly mt1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb1_0 mb1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct1_1 dly mt1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb1_1 mb1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
cw_mt1 mt1 vss 0.2f $ wire estimate
cw_mb1 mb1 vss 0.2f $ wire estimate

* trim bit 2, 4 units
xms2 mt2 t2 mb2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ joins the two halves of each unit; off, the top half floats
xct2_0 dly mt2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb2_0 mb2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct2_1 dly mt2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb2_1 mb2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct2_2 dly mt2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb2_2 mb2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct2_3 dly mt2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb2_3 mb2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
cw_mt2 mt2 vss 0.4f $ wire estimate
cw_mb2 mb2 vss 0.4f $ wire estimate

* trim bit 3, 8 units
xms3 mt3 t3 mb3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ joins the two halves of each unit; off, the top half floats
xct3_0 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_0 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct3_1 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_1 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct3_2 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_2 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct3_3 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_3 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct3_4 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_4 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct3_5 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_5 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct3_6 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_6 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct3_7 dly mt3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb3_7 mb3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
cw_mt3 mt3 vss 0.8f $ wire estimate
cw_mb3 mb3 vss 0.8f $ wire estimate

* trim bit 4, 16 units
xms4 mt4 t4 mb4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14 $ joins the two halves of each unit; off, the top half floats
xct4_0 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_0 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_1 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_1 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_2 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_2 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_3 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_3 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_4 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_4 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_5 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_5 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_6 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_6 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_7 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_7 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_8 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_8 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_9 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_9 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_10 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_10 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_11 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_11 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_12 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_12 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_13 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_13 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_14 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_14 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct4_15 dly mt4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb4_15 mb4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
cw_mt4 mt4 vss 1.6f $ wire estimate
cw_mb4 mb4 vss 1.6f $ wire estimate

* trim bit 5, 32 units
xms5 mt5 t5 mb5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5 $ joins the two halves of each unit; off, the top half floats
xct5_0 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_0 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_1 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_1 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_2 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_2 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_3 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_3 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_4 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_4 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_5 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_5 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_6 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_6 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_7 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_7 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_8 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_8 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_9 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_9 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_10 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_10 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_11 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_11 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_12 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_12 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_13 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_13 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_14 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_14 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_15 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_15 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_16 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_16 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_17 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_17 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_18 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_18 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_19 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_19 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_20 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_20 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_21 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_21 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_22 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_22 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_23 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_23 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_24 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_24 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_25 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_25 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_26 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_26 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_27 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_27 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_28 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_28 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_29 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_29 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_30 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_30 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
xct5_31 dly mt5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit top, two in series give 4.6 fF
xcb5_31 mb5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit bottom
cw_mt5 mt5 vss 3.2f $ wire estimate
cw_mb5 mb5 vss 3.2f $ wire estimate

* fb delay, matched to the mid-code ref delay plus the flop setup
xmnf1 fa fb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same input load as ref
xmpf1 fa fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same input load as ref
xmnf2 fbd fa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets fbd while fb is low
xmpf2 fbd fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pull-up into the next gate sets the fixed delay; mid-code decides at -76 ps at tt (with a 9 fF load, +83 ps)
xmnf3 fc fbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ squares the slow edge
xmpf3 fc fbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the slow edge
xmnf4 clk fc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ flop clock driver
xmpf4 clk fc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ flop clock driver

* decision flop
xff clk dref vss vss vdd vdd sign sky130_fd_sc_hd__dfxtp_1 $ samples ref on the rising edge of fb

* wire estimates
cw_dly dly vss 3f $ wire estimate
cw_dref dref vss 1f $ wire estimate
cw_fa fa vss 1f $ wire estimate
cw_fbd fbd vss 1f $ wire estimate
cw_fc fc vss 1f $ wire estimate
cw_clk clk vss 1f $ wire estimate

.ends bbpd
