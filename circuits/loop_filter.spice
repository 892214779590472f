* loop filter, second order
.subckt loop_filter vdd vss vctrl

* zero
xr vctrl vz vss sky130_fd_pr__res_high_po_0p35 l=11.1 $ 12 kOhm, zero near 400 kHz with C1
xc1 vz vss sky130_fd_pr__cap_mim_m3_1 w=128.3 l=128.3 $ 33 pF, sets the integrator gain

* ripple pole
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF, pole near 6.5 MHz, four times the crossover

* wire loads
cw_vz vz vss 5f $ wire estimate, long route along the C1 array
.ends loop_filter
