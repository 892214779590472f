* charge pump, current steering
.subckt charge_pump vdd vss ibias ibias_buf up upb dn dnb hold hsel vout

* bias mirrors
xmpd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, gm/ID 10 at 10 uA, L 1 for output resistance
xmpn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, feeds the servoed nfet diode
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, gm/ID 12 at 10 uA

* amplifier bias from ibias_buf
xmpa ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, as xmpd, so the tail and cascode currents stay as they were
xmpt vbnt ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, feeds the tail diode
xmnt vbnt vbnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, fixed bias for the amplifier tails

* cascode bias for the amplifiers
xmpc vcn ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA
xmnc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow diode puts vcn a vdsat above the cascode VGS
xmnk vcp vbnt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 5 uA
xmpk vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow diode, as xmnc

* up source, 4 units
xmp0a px pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 4 x 10 uA for a closed-loop bandwidth near 3.5 MHz, which holds the ring's flicker outside the loop
xmp0b px pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmp0c px pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmp0d px pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

* down sink, 4 units
xmn0a nx ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 x 10 uA
xmn0b nx ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmn0c nx ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmn0d nx ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* steering switches
xmsuo vout gupo px vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 55 mV drop at 40 uA
xmsud dummy gupd px vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmsuo
xmsdo vout gdno nx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 27 mV drop at 40 uA
xmsdd dummy gdnd nx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmsdo

* switch drive
* Each transition turns the incoming switch on before the outgoing one turns off, so px and nx never float.
* A switch pair hands the current over on the late input of its own gates, which both see the same
* edge type, so the pump pulse widths follow the PFD edges and not the pump gates.
* Both pairs start on the fall of upb or dnb and end on the fall of up or dn, each through a NOR rise.
* The PFD's skew between its nand2 and its inverter outputs then cancels between up and dn, although
* the dn pulse trails by the or2 output stage.
xdup1 up vss vss vdd vdd up_n sky130_fd_sc_hd__inv_1 $ overlap delay, two kit inverters
xdup2 up_n vss vss vdd vdd up_d sky130_fd_sc_hd__inv_1 $ overlap delay
xdupb1 upb vss vss vdd vdd upb_n sky130_fd_sc_hd__inv_1 $ as xdup1
xdupb2 upb_n vss vss vdd vdd upb_d sky130_fd_sc_hd__inv_1 $ as xdup2
xddn1 dn vss vss vdd vdd dn_n sky130_fd_sc_hd__inv_1 $ as xdup1
xddn2 dn_n vss vss vdd vdd dn_d sky130_fd_sc_hd__inv_1 $ as xdup2
xddnb1 dnb vss vss vdd vdd dnb_n sky130_fd_sc_hd__inv_1 $ as xdup1
xddnb2 dnb_n vss vss vdd vdd dnb_d sky130_fd_sc_hd__inv_1 $ as xdup2
xgupo up up_d vss vss vdd vdd gupo sky130_fd_sc_hd__nor2_1 $ low from up rising to up_d falling
xgupd upb upb_d vss vss vdd vdd gupd sky130_fd_sc_hd__nor2_1 $ high from up_d rising to up falling
xgdno dn dn_d vss vss vdd vdd gdno sky130_fd_sc_hd__or2_1 $ high from dn rising to dn_d falling, or2 so it ends on a falling input as gupo does
xgdnd dnb dnb_d vss vss vdd vdd gdnd sky130_fd_sc_hd__or2_1 $ low from dnb_d falling to dnb rising, as xgdno

* hold, cuts the output sources off at their gates
xhinv hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1 $ kit cell
xmpg pg holdb ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the bias, static
xmpo pg holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the up source off
xmng ng holdb vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the bias, static
xmno ng hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the down sink off

* replica, switches held on
xmpra rpx ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xmp0a
xmprb rpx ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xmp0b
xmprc rpx ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xmp0c
xmprd rpx ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xmp0d
xmrsu rep vss rpx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmsuo
xmrsd rep vdd rnx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xmsdo
xmnra rnx vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn0a
xmnrb rnx vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn0b
xmnrc rnx vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn0c
xmnrd rnx vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn0d
xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, dominant pole of the servo loop

* servo, holds rep at vout by trimming the sink bias
xservo vdd vss rep vout vbn vbnt ibias_buf vcn vcp pump_ota

* dummy buffer, follower
xbuffer vdd vss vout dummy dummy vbnt ibias_buf vcn vcp pump_ota
xcdum dummy vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, absorbs one-sided steering pulses

* hold levels, string off and held at vss unless hold
xhsw hold vss vss vdd vdd stringb sky130_fd_sc_hd__inv_4 $ drives the wide top switch
* The filter resistor lets C1 relax only slowly, so vout holds to within 5 mV of a tap in 32 reference
* cycles only if the string and gate together stay near 150 Ohm. The string draws about 4 mA while hold is high.
xmhp htop stringb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ about 18 Ohm on, as the bottom switch
xrht htop hhi vss sky130_fd_pr__res_high_po_5p73 l=1.4 $ 150 Ohm
xrhm hhi hlo vss sky130_fd_pr__res_high_po_5p73 l=1.4 $ 150 Ohm
xrhb hlo hbot vss sky130_fd_pr__res_high_po_5p73 l=1.4 $ 150 Ohm
xmhn hbot hold vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 18 Ohm on, keeps the taps near vdd/3 and 2vdd/3
xmhk hbot stringb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak keeper, holds the idle string at vss; left floating it rose on the top switch's leakage and leaked into vout through the tap gates

* tap select
xhsinv hsel vss vss vdd vdd hselb sky130_fd_sc_hd__inv_1 $ kit cell
xslon hold hselb vss vss vdd vdd sellob sky130_fd_sc_hd__nand2_1 $ low tap while hold and not hsel
xslo sellob vss vss vdd vdd sello sky130_fd_sc_hd__inv_2 $ drives the wide gate
xshin hold hsel vss vss vdd vdd selhib sky130_fd_sc_hd__nand2_1 $ high tap while hold and hsel
xshi selhib vss vss vdd vdd selhi sky130_fd_sc_hd__inv_2 $ as xslo
xmtln vout sello hlo vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 40 Ohm at vdd/3
xmtlp vout sellob hlo vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ as xmthp, so both taps load vout alike
xmthn vout selhi hhi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmtln
xmthp vout selhib hhi vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ passes 2vdd/3, where the nfet is off; lvt because a standard pfet settled 5.6 mV short at ss_cold

* wire loads
cw_ibias ibias vss 3f $ wire estimate
cw_ibias_buf ibias_buf vss 2f $ wire estimate
cw_vbn vbn vss 3f $ wire estimate
cw_vbnt vbnt vss 2f $ wire estimate
cw_vcn vcn vss 2f $ wire estimate
cw_vcp vcp vss 2f $ wire estimate
cw_px px vss 1f $ wire estimate
cw_nx nx vss 1f $ wire estimate
cw_rpx rpx vss 1f $ wire estimate
cw_rnx rnx vss 1f $ wire estimate
cw_rep rep vss 2f $ wire estimate
cw_dummy dummy vss 2f $ wire estimate
cw_pg pg vss 2f $ wire estimate
cw_gupo gupo vss 1f $ wire estimate
cw_gupd gupd vss 1f $ wire estimate
cw_ng ng vss 2f $ wire estimate
cw_gdno gdno vss 1f $ wire estimate
cw_gdnd gdnd vss 1f $ wire estimate
cw_up_n up_n vss 0.5f $ wire estimate
cw_up_d up_d vss 0.5f $ wire estimate
cw_upb_n upb_n vss 0.5f $ wire estimate
cw_upb_d upb_d vss 0.5f $ wire estimate
cw_dn_n dn_n vss 0.5f $ wire estimate
cw_dn_d dn_d vss 0.5f $ wire estimate
cw_dnb_n dnb_n vss 0.5f $ wire estimate
cw_dnb_d dnb_d vss 0.5f $ wire estimate
cw_holdb holdb vss 2f $ wire estimate
cw_htop htop vss 2f $ wire estimate
cw_hhi hhi vss 2f $ wire estimate
cw_hlo hlo vss 2f $ wire estimate
cw_hbot hbot vss 2f $ wire estimate
cw_hselb hselb vss 0.5f $ wire estimate
cw_stringb stringb vss 2f $ wire estimate
cw_sello sello vss 2f $ wire estimate
cw_sellob sellob vss 2f $ wire estimate
cw_selhi selhi vss 2f $ wire estimate
cw_selhib selhib vss 2f $ wire estimate
.ends charge_pump

* rail-to-rail amplifier, current output
.subckt pump_ota vdd vss inp inn out vbnt vbpt vcn vcp

* nfet pair half, covers the upper input range
xmtn tn vbnt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 5 uA tail
xm1 da inp tn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 18 at 2.5 uA, lvt for headroom
xm2 db inn tn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm1
xma da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10 at 2.5 uA, lvt keeps da high
xmb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xma
xmao src da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sources I(xm1)
xmbx dx db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copies I(xm2)
xmdx dx dx vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 12 at 2.5 uA, L 2 for matching
xmdo snk dx vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks I(xm2)

* pfet pair half, covers the lower input range
xmtp tp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA tail
xm7 dc inp tp tp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 15 at 2.5 uA, body at source
xm8 dd inn tp tp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm7
xmc dc dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmdx
xmd dd dd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmdx
xmco snk dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks I(xm7)
xmdy dy dd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies I(xm8)
xmpy dy dy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xma
xmpo src dy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sources I(xm8)

* output cascodes, shared by both halves
xmsc out vcp src vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 15 at 5 uA, raises the gain past 1000
xmkc out vcn snk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 15 at 5 uA

* wire loads
cw_tn tn vss 0.5f $ wire estimate
cw_tp tp vss 0.5f $ wire estimate
cw_da da vss 0.5f $ wire estimate
cw_db db vss 0.5f $ wire estimate
cw_dc dc vss 0.5f $ wire estimate
cw_dd dd vss 0.5f $ wire estimate
cw_dx dx vss 0.5f $ wire estimate
cw_dy dy vss 0.5f $ wire estimate
cw_src src vss 0.5f $ wire estimate
cw_snk snk vss 0.5f $ wire estimate
cw_out out vss 1f $ wire estimate
.ends pump_ota
