* dtc: starved-inverter digital-to-time converter

.subckt dtc vdd vss ibias in c0 c1 c2 c3 c4 c5 c6 s0 s1 s2 s3 out

* bias mirror
xmpd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 10 uA reference, L 1 for mirror matching
xmpm nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7.3 l=1 ad=2.12 as=2.12 pd=15.2 ps=15.2 $ 36 uA into the leg diode, a unit that leaves trims on both sides of the one tt takes
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one leg unit as the diode, L 0.5 for output resistance
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.4 pF keeps the tail kick off nbias, so one edge barely moves the next

* tail floor
xmpc vclamp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the floor reference
xmcr vclamp vclamp vfloor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica of the clamp at a fortieth of its width
xrfl vfloor vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ about 26 kOhm, sets the tail floor near 0.25 V
xccl vclamp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ absorbs the clamp turn-on kick
xmcs vdd in clampd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ the clamp runs only while in is high
xmcl clampd vclamp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ takes the leg current once x is down, so the legs stay saturated until in falls and every cycle kicks nbias alike

* trim decode
xis0 s0 vss vss vdd vdd en0 sky130_fd_sc_hd__inv_1 $ leg 0 runs while s0 is low
xis1 s1 vss vss vdd vdd en1 sky130_fd_sc_hd__inv_1 $ leg 1 runs while s1 is low
xis2 s2 vss vss vdd vdd en2 sky130_fd_sc_hd__inv_1 $ leg 2 runs while s2 is low
xis3 s3 vss vss vdd vdd en3 sky130_fd_sc_hd__inv_1 $ leg 3 runs while s3 is low

* span trim legs
* Trim t leaves 55 - 2.8t units on, a range of 4.2 that covers the leg current and bank spread from
* ss_cold and ff_rc_high to ff_hot. The steps grow from 1.05 at trim 0 to 1.22 at trim 15, where the
* fast corners work and the code-0 delay is short.
* The switches sit on the drain side. An idle leg's channel then holds its drain at vss, and the tail
* jump reaches nbias only through the legs that run.
xmlb db nbias vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ 13 units, always on, the span of trim 15
xmsb tail vdd db vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ always on, matches the drop of the trimmed legs' switches
xml0 d0 nbias vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 2.8 units
xms0 tail en0 d0 vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ leg 0 switch, W equal to its leg
xml1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 5.6 units
xms1 tail en1 d1 vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ leg 1 switch, W equal to its leg
xml2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.5 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 11.2 units
xms2 tail en2 d2 vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ leg 2 switch, W equal to its leg
xml3 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=44.8 l=0.5 ad=12.992 as=12.992 pd=90.18 ps=90.18 $ 22.4 units
xms3 tail en3 d3 vss sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.992 as=12.992 pd=90.18 ps=90.18 $ leg 3 switch, W equal to its leg

* starved inverter
xib1 in vss vss vdd vdd inb sky130_fd_sc_hd__inv_1 $ keeps the large pull-up off the input pin, and clocks the miss flop
xib2 inb vss vss vdd vdd inp sky130_fd_sc_hd__inv_4 $ drives 32 um of pfet gate
xmpi x inp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ settles the full bank to within 1 mV of vdd before the next edge at ss_hot; 12 um left 20 mV and bent the top codes 3 LSB
xmni x in tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ holds the tail near 0.4 V at 1.3 mA, the largest leg current in use (ss_cold, trim 1)
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF fixed load, dilutes the switch lag that bows the transfer (INL 0.8 to 0.5 LSB at ff_cold)

* code register
* The register loads on the rising edge of out, so the banks change while x rests on the tail floor
* or has barely left it. The code at its inputs belongs to the edge after the one that loads it.
xck1 out vss vss vdd vdd out_n sky130_fd_sc_hd__inv_1 $ about 2 fF on out, a few ps on delay0
xck2 out_n vss vss vdd vdd clk_code sky130_fd_sc_hd__inv_2 $ seven flop clocks, the miss flop input and their route, about 25 fF

* missed-edge clear
* A code whose delay outlasts the input pulse never lets out rise, so the register would keep it
* and swallow every later edge. The miss flop samples clk_code as in falls and clears the register
* when out has not risen. Clearing only switches banks out, which is safe while x recharges.
xmiss inb clk_code vss vss vdd vdd passed sky130_fd_sc_hd__dfxtp_1 $ clocked one inverter after in falls, out falls several hundred ps later
xrq0 clk_code c0 passed vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1 $ bank c0
xrq1 clk_code c1 passed vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1 $ bank c1
xrq2 clk_code c2 passed vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1 $ bank c2
xrq3 clk_code c3 passed vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1 $ bank c3
xrq4 clk_code c4 passed vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1 $ thermometer select
xrq5 clk_code c5 passed vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1 $ thermometer select
xrq6 clk_code c6 passed vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1 $ thermometer select

* thermometer decode of the registered c6 c5 c4
* A decode glitch reaches the banks only while x rests on the tail floor, where a bank switched
* either way leaves no trace once in falls and x is recharged.
xt1 q4 q5 q6 vss vss vdd vdd t1 sky130_fd_sc_hd__or3_1 $ code >= 16
xt2 q5 q6 vss vss vdd vdd t2 sky130_fd_sc_hd__or2_1 $ code >= 32
xt3 q5 q4 q6 vss vss vdd vdd t3 sky130_fd_sc_hd__a21o_1 $ code >= 48
xt4 q6 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1 $ code >= 64
xt5 q5 q4 q6 vss vss vdd vdd t5 sky130_fd_sc_hd__o21a_1 $ code >= 80
xt6 q5 q6 vss vss vdd vdd t6 sky130_fd_sc_hd__and2_1 $ code >= 96
xt7 q4 q5 q6 vss vss vdd vdd t7 sky130_fd_sc_hd__and3_1 $ code >= 112

* switch complements
xic0 q0 vss vss vdd vdd c0b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xic1 q1 vss vss vdd vdd c1b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xic2 q2 vss vss vdd vdd c2b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xic3 q3 vss vss vdd vdd c3b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xit1 t1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xit2 t2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xit3 t3 vss vss vdd vdd t3b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xit4 t4 vss vss vdd vdd t4b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xit5 t5 vss vss vdd vdd t5b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xit6 t6 vss vss vdd vdd t6b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive
xit7 t7 vss vss vdd vdd t7b sky130_fd_sc_hd__inv_1 $ pfet and pull-down drive

* bank c0, 1 unit
* The switch sits between x and the caps. A bottom-plate nfet switch lets an idle bottom plate
* fall below vss and forward-bias its drain on the first edge after turn-off, adding half a unit.
* The pull-down holds an idle bank at vss, so a bank switched in while in is high only pulls x
* further down. Switched in once x has climbed back above the restoring threshold after in falls,
* it can pull x through it and send a false edge out, so the banks must switch before out falls.
xmnc0 x q0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpc0 x c0b b0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzc0 b0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xcc0_0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_b0 b0 vss 0.2f $ wire estimate

* bank c1, 2 units
xmnc1 x q1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpc1 x c1b b1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzc1 b1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xcc1_0 b1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc1_1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_b1 b1 vss 0.4f $ wire estimate

* bank c2, 4 units
xmnc2 x q2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpc2 x c2b b2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzc2 b2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xcc2_0 b2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc2_1 b2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc2_2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc2_3 b2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_b2 b2 vss 0.8f $ wire estimate

* bank c3, 8 units
xmnc3 x q3 b3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpc3 x c3b b3 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzc3 b3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xcc3_0 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc3_1 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc3_2 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc3_3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc3_4 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc3_5 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc3_6 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xcc3_7 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_b3 b3 vss 1.6f $ wire estimate

* bank t1, 16 units
xmnt1 x t1 bt1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpt1 x t1b bt1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzt1 bt1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xct1_0 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_1 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_2 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_3 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_4 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_5 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_6 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_7 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_8 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_9 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_10 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_11 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_12 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_13 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_14 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct1_15 bt1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_bt1 bt1 vss 3f $ wire estimate

* bank t2, 16 units
xmnt2 x t2 bt2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpt2 x t2b bt2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzt2 bt2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xct2_0 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_1 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_2 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_3 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_4 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_5 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_6 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_7 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_8 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_9 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_10 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_11 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_12 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_13 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_14 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct2_15 bt2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_bt2 bt2 vss 3f $ wire estimate

* bank t3, 16 units
xmnt3 x t3 bt3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpt3 x t3b bt3 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzt3 bt3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xct3_0 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_1 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_2 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_3 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_4 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_5 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_6 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_7 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_8 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_9 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_10 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_11 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_12 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_13 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_14 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct3_15 bt3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_bt3 bt3 vss 3f $ wire estimate

* bank t4, 16 units
xmnt4 x t4 bt4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpt4 x t4b bt4 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzt4 bt4 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xct4_0 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_1 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_2 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_3 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_4 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_5 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_6 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_7 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_8 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_9 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_10 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_11 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_12 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_13 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_14 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct4_15 bt4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_bt4 bt4 vss 3f $ wire estimate

* bank t5, 16 units
xmnt5 x t5 bt5 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpt5 x t5b bt5 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzt5 bt5 t5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xct5_0 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_1 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_2 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_3 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_4 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_5 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_6 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_7 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_8 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_9 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_10 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_11 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_12 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_13 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_14 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct5_15 bt5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_bt5 bt5 vss 3f $ wire estimate

* bank t6, 16 units
xmnt6 x t6 bt6 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpt6 x t6b bt6 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzt6 bt6 t6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xct6_0 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_1 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_2 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_3 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_4 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_5 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_6 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_7 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_8 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_9 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_10 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_11 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_12 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_13 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_14 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct6_15 bt6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_bt6 bt6 vss 3f $ wire estimate

* bank t7, 16 units
xmnt7 x t7 bt7 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, so it still conducts where the pfet fades near the restoring threshold at ss_cold; 0.5 um a unit, so every bank has the same lag
xmpt7 x t7b bt7 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 2.5 um a unit, carries the top of the ramp where the nfet is weak
xmzt7 bt7 t7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an idle bank at vss
xct7_0 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_1 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_2 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_3 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_4 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_5 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_6 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_7 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_8 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_9 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_10 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_11 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_12 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_13 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_14 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
xct7_15 bt7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.3 fF; banks are built of units so ratios hold at every corner
cw_bt7 bt7 vss 3f $ wire estimate

* restoring inverter and buffer
xmnr y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, lifts the threshold
xmpr y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, threshold near 1.0 V cuts the swing and the leg current
xmnb1 z y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fanout 2
xmpb1 z y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2
xmnb2 out z vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the pfd and bbpd clock pins and the route
xmpb2 out z vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pfd and bbpd clock pins and the route

* wire estimates
cw_x x vss 21f $ wire estimate, 125 um at 0.17 fF/um (the drawn divider's extracted routes) along the bank's 50 um switch row, its columns and the inverter
cw_inb inb vss 1f $ wire estimate
cw_inp inp vss 2f $ wire estimate
cw_vclamp vclamp vss 1f $ wire estimate
cw_vfloor vfloor vss 0.5f $ wire estimate
cw_clampd clampd vss 2f $ wire estimate
cw_tail tail vss 3f $ wire estimate
cw_nbias nbias vss 2f $ wire estimate
cw_db db vss 1f $ wire estimate
cw_d0 d0 vss 0.5f $ wire estimate
cw_d1 d1 vss 0.5f $ wire estimate
cw_d2 d2 vss 0.5f $ wire estimate
cw_d3 d3 vss 0.5f $ wire estimate
cw_en0 en0 vss 1f $ wire estimate
cw_en1 en1 vss 1f $ wire estimate
cw_en2 en2 vss 1f $ wire estimate
cw_en3 en3 vss 1f $ wire estimate
cw_y y vss 1f $ wire estimate
cw_z z vss 1f $ wire estimate
cw_t1 t1 vss 2f $ wire estimate
cw_t2 t2 vss 2f $ wire estimate
cw_t3 t3 vss 2f $ wire estimate
cw_t4 t4 vss 2f $ wire estimate
cw_t5 t5 vss 2f $ wire estimate
cw_t6 t6 vss 2f $ wire estimate
cw_t7 t7 vss 2f $ wire estimate
cw_q0 q0 vss 1f $ wire estimate
cw_q1 q1 vss 1f $ wire estimate
cw_q2 q2 vss 1f $ wire estimate
cw_q3 q3 vss 1f $ wire estimate
cw_q4 q4 vss 2f $ wire estimate
cw_q5 q5 vss 2f $ wire estimate
cw_q6 q6 vss 2f $ wire estimate
cw_out_n out_n vss 0.5f $ wire estimate
cw_clk_code clk_code vss 8f $ wire estimate
cw_passed passed vss 6f $ wire estimate
cw_c0b c0b vss 1f $ wire estimate
cw_c1b c1b vss 1f $ wire estimate
cw_c2b c2b vss 1f $ wire estimate
cw_c3b c3b vss 1f $ wire estimate
cw_t1b t1b vss 1f $ wire estimate
cw_t2b t2b vss 1f $ wire estimate
cw_t3b t3b vss 1f $ wire estimate
cw_t4b t4b vss 1f $ wire estimate
cw_t5b t5b vss 1f $ wire estimate
cw_t6b t6b vss 1f $ wire estimate
cw_t7b t7b vss 1f $ wire estimate

.ends dtc
