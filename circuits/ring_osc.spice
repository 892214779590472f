* Current-starved ring oscillator
.subckt ring_osc vdd vss vctrl b0 b1 b2 b3 osc

* Degenerated control transconductor
xmv vbp vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt so it conducts from 0.5 V, gm/ID 9 to 13 at 4 uA/um (L 1 tables), L 1 for flicker
xrv vs vss vss sky130_fd_pr__res_high_po_0p35 l=5.8 $ about 6.3 kOhm, holds the gain between 0.2 and 0.37 f per volt over the window at every corner
cw_vs vs vss 1f $ wire estimate

* Floor current
xrf vbp vss vss sky130_fd_pr__res_high_po_0p35 l=8.9 $ about 9.6 kOhm from vbp near 0.95 V, 100 uA keeps the ring running at vctrl 0.5 V
cw_vbp vbp vss 10f $ wire estimate, 60 um along the three starvers at 0.17 fF/um

* Starving mirrors, 1:5.5
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ diode, gm/ID 3 to 4 at 23 uA/um (L 0.35 tables); lvt leaves xmv in saturation at vdd-0.5
xmbq vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ copies the bias into the nfet diode
xmbn1 vbn vbn vbn1 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ diode, four in series at the starver length and 0.73 of its width, so the mirror stays 1:5.5 with 16 times the gate area against flicker that reaches every stage at once
xmbn2 vbn1 vbn vbn2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ diode, second of four
xmbn3 vbn2 vbn vbn3 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ diode, third of four
xmbn4 vbn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ diode, fourth of four
cw_vbn vbn vss 10f $ wire estimate, 60 um along the three starvers at 0.17 fF/um
cw_vbn1 vbn1 vss 1f $ wire estimate
cw_vbn2 vbn2 vss 1f $ wire estimate
cw_vbn3 vbn3 vss 1f $ wire estimate

* Stages
xs1 vdd vss vbn vbp osc n1 b0 b1 b2 b3 bn0 bn1 bn2 bn3 ring_stage
xs2 vdd vss vbn vbp n1 n2 b0 b1 b2 b3 bn0 bn1 bn2 bn3 ring_stage
xs3 vdd vss vbn vbp n2 osc b0 b1 b2 b3 bn0 bn1 bn2 bn3 ring_stage

* Stage wiring
* The estimates take 0.17 fF/um, the extracted capacitance per length of route of the drawn divider
* (15 nets of its cell, 0.16 to 0.20 fF/um). The stages are placed in a row at about 16 um pitch, and
* each output runs across its own stage's drains and bank switches (about 28 um with its columns) and
* then to the next stage's gates.
cw_n1 n1 vss 7.5f $ wire estimate, 45 um, one stage pitch to the next stage
cw_n2 n2 vss 7.5f $ wire estimate, 45 um, one stage pitch to the next stage
cw_osc osc vss 10f $ wire estimate, 60 um, back across the row to the first stage

* Band bit complements
xbi0 b0 vss vss vdd vdd bn0 sky130_fd_sc_hd__inv_1 $ static, drives three pfet gates and pull-downs
xbi1 b1 vss vss vdd vdd bn1 sky130_fd_sc_hd__inv_1 $ static
xbi2 b2 vss vss vdd vdd bn2 sky130_fd_sc_hd__inv_1 $ static
xbi3 b3 vss vss vdd vdd bn3 sky130_fd_sc_hd__inv_1 $ static
cw_bn0 bn0 vss 8.5f $ wire estimate, 50 um across the three stages
cw_bn1 bn1 vss 8.5f $ wire estimate, 50 um across the three stages
cw_bn2 bn2 vss 8.5f $ wire estimate, 50 um across the three stages
cw_bn3 bn3 vss 8.5f $ wire estimate, 50 um across the three stages
.ends ring_osc

.subckt ring_stage vdd vss vbn vbp in out b0 b1 b2 b3 bn0 bn1 bn2 bn3

* Starved inverter
* Both inverter devices are lvt. With standard devices their threshold, not the starving current, set
* the slow corners' frequency, which then rose 15 to 28 % from -40 to 125 C at a fixed vctrl. At ss_cold
* the standard pfet needs 1.14 V of gate drive at gm/ID 8 (L 0.15 tables), the lvt pfet 0.77 V at L 0.35.
xmps sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30.8 l=0.35 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ starver, 5.5 times xmbp so band 0 clears 1.2 GHz at ss_hot on doubled wire estimates; the lvt minimum L, since at L 0.5 the bias took 5 ns to follow a step
xmp out in sp vdd sky130_fd_pr__pfet_01v8_lvt w=12.3 l=0.35 ad=3.567 as=3.567 pd=25.18 ps=25.18 $ lvt at its minimum L, 2.2 times the nfet
xmn out in sn vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ lvt, Lmin
xmns sn vbn vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=0.3 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ starver, 5.5 times the diode, twice Lmin for flicker
cw_sp sp vss 1f $ wire estimate, 5 um to the inverter
cw_sn sn vss 1f $ wire estimate, 5 um to the inverter

* Band bank
* Each capacitor hangs from vss and a transmission gate switches it onto out, while a pull-down holds
* its plate at vss when the band is off, so an idle plate never floats. An nfet alone stops charging
* the plate near vdd - Vt (about 1 V at ss_cold), so a pfet carries the top of the swing. Both are lvt
* because standard devices left the gate so weak near mid-rail that at ss_hot the ring could settle
* there after the supply ramp and never start.
xc0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.59 $ unit, near 5.4 fF; bands 0 and 15 then clear 1.2 GHz at ss_hot (wire estimates doubled) and 0.8 GHz at ff_cold by at least 5 %
xc1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=1.39 l=3.35 $ two units, same width so the edge term scales
xc2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=3.45 $ four units
xc3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=7.05 $ eight units
xmn0 out b0 p0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 um a unit; the off gates load out, so wider slows band 0
xmp0 out bn0 p0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the nfet, at the lvt minimum L
xmn1 out b1 p1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ scales with its capacitor
xmp1 out bn1 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ scales with its capacitor
xmn2 out b2 p2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ scales with its capacitor
xmp2 out bn2 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ scales with its capacitor
xmn3 out b3 p3 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ scales with its capacitor
xmp3 out bn3 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ scales with its capacitor
xmz0 p0 bn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds an idle plate against the off gate's leakage
xmz1 p1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmz2 p2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmz3 p3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
cw_p0 p0 vss 0.5f $ wire estimate
cw_p1 p1 vss 0.5f $ wire estimate
cw_p2 p2 vss 0.5f $ wire estimate
cw_p3 p3 vss 0.5f $ wire estimate
.ends ring_stage
