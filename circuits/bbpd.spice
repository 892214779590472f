* bbpd: bang-bang phase detector with trimmed ref delay

.subckt bbpd vdd vss ref fb t0 t1 t2 t3 t4 t5 sign

* ref path
xmnri rib ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input, a load like a kit flop's clock pin on ref_i
xmpri rib ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small input, a load like a kit flop's clock pin on ref_i
xmnrb rid rib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the trim node's driver
xmprb rid rib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the trim node's driver
xmnr rin rid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with the resistor sets the RC of the trim node
xmpr rin rid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice xmnr, restores the trim node while ref is low
xrr rin rdly vss sky130_fd_pr__res_high_po_0p35 l=0.3 $ a kit resistor sets most of the RC, so the trim step spreads with R and C rather than with gate delay
xmnr1 rsa rdly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small first squarer keeps the trim node light
xmpr1 rsa rdly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small first squarer keeps the trim node light
xmnr2 rsb rsa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpr2 rsb rsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnr3 dref rsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the flop's D
xmpr3 dref rsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the flop's D

* fb path, a replica of the ref path at the mid code
xmnfi fib fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmnri
xmpfi fib fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmpri
xmnfb fid fib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpfb fid fib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnf fin fid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmnr
xmpf fin fid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xmpr
xrf fin fdly vss sky130_fd_pr__res_high_po_0p35 l=0.3 $ as xrr
xmnfm fdly vdd mf vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on, as the 32 unit switches of the mid code
xmpfm fdly vss mf vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on, as the 32 unit switches of the mid code
xcf mf vss sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ 31.5 units and the idle switches of the bank, so code 32 tracks the fb path at every corner
xmnf1 fsa fdly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmnr1
xmpf1 fsa fdly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmpr1
xmnf2 fsb fsa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf2 fsb fsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf3 fc fsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf3 fc fsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf4 fd fc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two more stages on the clock cancel the flop's setup, which scales with gate delay
xmpf4 fd fc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two more stages on the clock cancel the flop's setup, which scales with gate delay
xmnf5 clk fd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf5 clk fd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* decision flop
xff clk dref vss vss vdd vdd sign sky130_fd_sc_hd__dfxtp_1 $ samples the delayed ref on the delayed rising fb

* trim bit 0, 1 unit
xtb0 t0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1 $ local drivers and decoupling hold the switch gates while the trim node swings
xtg0 tb0 vss vss vdd vdd tg0 sky130_fd_sc_hd__inv_1
xmsn0 rdly tg0 m0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ transmission gate, 0.5 um a unit so every bit has the same switch time constant
xmsp0 rdly tb0 m0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ transmission gate, 0.5 um a unit so every bit has the same switch time constant
xc0_0 m0 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit
xdn0 tg0 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xdp0 tb0 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
cw_m0 m0 vss 0.2f $ wire estimate
cw_tb0 tb0 vss 0.5f $ wire estimate
cw_tg0 tg0 vss 0.5f $ wire estimate

* trim bit 1, 2 units
xtb1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xtg1 tb1 vss vss vdd vdd tg1 sky130_fd_sc_hd__inv_1
xmsn1 rdly tg1 m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp1 rdly tb1 m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_0 m1 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xc1_1 m1 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xdn1 tg1 vss sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xdp1 tb1 vss sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
cw_m1 m1 vss 0.4f $ wire estimate
cw_tb1 tb1 vss 0.5f $ wire estimate
cw_tg1 tg1 vss 0.5f $ wire estimate

* trim bit 2, 4 units
xtb2 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xtg2 tb2 vss vss vdd vdd tg2 sky130_fd_sc_hd__inv_1
xmsn2 rdly tg2 m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp2 rdly tb2 m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_0 m2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xc2_1 m2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xc2_2 m2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xc2_3 m2 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xdn2 tg2 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xdp2 tb2 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
cw_m2 m2 vss 0.8f $ wire estimate
cw_tb2 tb2 vss 0.5f $ wire estimate
cw_tg2 tg2 vss 0.5f $ wire estimate

* trim bit 3, 8 units
xtb3 t3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_2
xtg3 tb3 vss vss vdd vdd tg3 sky130_fd_sc_hd__inv_2
xmsn3 rdly tg3 m3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp3 rdly tb3 m3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3_0 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22 $ 4 % less area, because bits 3 to 5 measured 2 to 4 % more delay a unit than bits 0 to 2
xc3_1 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xc3_2 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xc3_3 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xc3_4 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xc3_5 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xc3_6 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xc3_7 m3 vss sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xdn3 tg3 vss sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xdp3 tb3 vss sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
cw_m3 m3 vss 1.6f $ wire estimate
cw_tb3 tb3 vss 0.5f $ wire estimate
cw_tg3 tg3 vss 0.5f $ wire estimate

* trim bit 4, 16 units
xtb4 t4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_4
xtg4 tb4 vss vss vdd vdd tg4 sky130_fd_sc_hd__inv_4
xmsn4 rdly tg4 m4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp4 rdly tb4 m4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc4_0 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215 $ 5 % less area, as bit 3
xc4_1 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_2 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_3 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_4 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_5 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_6 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_7 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_8 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_9 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_10 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_11 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_12 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_13 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_14 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xc4_15 m4 vss sky130_fd_pr__cap_mim_m3_1 w=1.215 l=1.215
xdn4 tg4 vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xdp4 tb4 vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
cw_m4 m4 vss 3.2f $ wire estimate
cw_tb4 tb4 vss 0.5f $ wire estimate
cw_tg4 tg4 vss 0.5f $ wire estimate

* trim bit 5, 32 units
xtb5 t5 vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_4
xtg5 tb5 vss vss vdd vdd tg5 sky130_fd_sc_hd__inv_4
xmsn5 rdly tg5 m5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsp5 rdly tb5 m5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc5_0 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235 $ 3 % less area, as bit 3
xc5_1 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_2 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_3 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_4 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_5 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_6 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_7 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_8 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_9 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_10 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_11 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_12 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_13 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_14 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_15 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_16 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_17 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_18 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_19 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_20 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_21 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_22 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_23 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_24 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_25 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_26 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_27 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_28 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_29 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_30 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xc5_31 m5 vss sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235
xdn5 tg5 vss sky130_fd_pr__cap_mim_m3_1 w=7.92 l=7.92
xdp5 tb5 vss sky130_fd_pr__cap_mim_m3_1 w=7.92 l=7.92
cw_m5 m5 vss 6.4f $ wire estimate
cw_tb5 tb5 vss 0.5f $ wire estimate
cw_tg5 tg5 vss 0.5f $ wire estimate

* wire estimates
cw_rib rib vss 0.5f $ wire estimate
cw_rid rid vss 1f $ wire estimate
cw_fib fib vss 0.5f $ wire estimate
cw_fid fid vss 1f $ wire estimate
cw_rin rin vss 1f $ wire estimate
cw_rdly rdly vss 4f $ wire estimate
cw_rsa rsa vss 0.5f $ wire estimate
cw_rsb rsb vss 0.5f $ wire estimate
cw_dref dref vss 1f $ wire estimate
cw_fin fin vss 1f $ wire estimate
cw_fdly fdly vss 4f $ wire estimate
cw_mf mf vss 1f $ wire estimate
cw_fsa fsa vss 0.5f $ wire estimate
cw_fsb fsb vss 0.5f $ wire estimate
cw_fc fc vss 0.5f $ wire estimate
cw_fd fd vss 2f $ wire estimate
cw_clk clk vss 2f $ wire estimate

.ends bbpd
