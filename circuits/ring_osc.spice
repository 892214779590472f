* Current-starved ring oscillator
.subckt ring_osc vdd vss vctrl b0 b1 b2 b3 osc

* Starving bias
xmbn vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.57 l=0.5 ad=0.4553 as=0.4553 pd=3.72 ps=3.72 $ a fifth of the stage nfet starver, 140 uA at vctrl 1.3 (91 uA/um)
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.14 l=0.5 ad=0.9106 as=0.9106 pd=6.86 ps=6.86 $ diode, a fifth of the stage pfet starver so both sides starve alike
cw_vbp vbp vss 3f $ wire estimate

* Stages
xs1 vdd vss vctrl vbp osc n1 b0 b1 b2 b3 ring_stage
xs2 vdd vss vctrl vbp n1 n2 b0 b1 b2 b3 ring_stage
xs3 vdd vss vctrl vbp n2 osc b0 b1 b2 b3 ring_stage
cw_n1 n1 vss 2f $ wire estimate
cw_n2 n2 vss 2f $ wire estimate
cw_osc osc vss 2f $ wire estimate
.ends ring_osc

.subckt ring_stage vdd vss vctrl vbp in out b0 b1 b2 b3

* Starved inverter
xmps sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15.7 l=0.5 ad=4.553 as=4.553 pd=31.98 ps=31.98 $ starver, L 0.5 for flicker, twice the nfet starver for 38 against 91 uA/um
xmpb sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ bypass, sets the floor current so the gain stays near 0.3 f per volt
xmp out in sp vdd sky130_fd_pr__pfet_01v8 w=12.3 l=0.15 ad=3.567 as=3.567 pd=25.18 ps=25.18 $ Lmin, 2.2 times the nfet for equal edges (kit FO4 at 1.5 times: tplh 87 against tphl 43 ps)
xmn out in sn vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ Lmin, drives the 34 fF fixed load to 1.86 GHz in band 0
xmns sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.5 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ starver, L 0.5 for flicker, 150 uA at vctrl 0.9 (19 uA/um, gm/ID 6.6)
xmnb sn vdd vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ bypass, about half the stage current at mid-window
cw_sp sp vss 1f $ wire estimate
cw_sn sn vss 1f $ wire estimate

* Fixed load and band bank
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33 $ 40 fF, with the device load sets the all-on to all-off ratio near 3.4
xc0 out k0 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 $ unit, 14 fF with the 0.15 um edge growth
xc1 out k1 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=5.19 $ twice the unit in drawn area plus edge
xc2 out k2 sky130_fd_pr__cap_mim_m3_1 w=5.19 l=5.19 $ four times the unit
xc3 out k3 sky130_fd_pr__cap_mim_m3_1 w=5.19 l=10.52 $ eight times the unit
xm0 k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ switch, Ron times C near 10 ps, width scales with its capacitor
xm1 k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switch
xm2 k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch
xm3 k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ switch
cw_k0 k0 vss 0.5f $ wire estimate
cw_k1 k1 vss 0.5f $ wire estimate
cw_k2 k2 vss 0.5f $ wire estimate
cw_k3 k3 vss 0.5f $ wire estimate
.ends ring_stage
