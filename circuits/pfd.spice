* Tristate phase detector

.subckt pfd vdd vss ref fb up upb dn dnb

* tie cell for D and the matching gates
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1 $ kit tie cell rather than a gate on the rail
cw_hi hi vss 1.5f $ wire estimate
cw_lo lo vss 0.2f $ wire estimate

* phase flip-flops
xfup ref hi rstb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1 $ smallest kit reset flop, load is a few gates
xfdn fb hi rstb vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1 $ same as xfup, so ref and fb see equal delay
cw_upq upq vss 1.5f $ wire estimate
cw_dnq dnq vss 1.5f $ wire estimate

* reset with delay
xrst upq dnq vss vss vdd vdd rstn sky130_fd_sc_hd__nand2_1 $ active-low reset straight from the flops
xdly rstn vss vss vdd vdd rstb sky130_fd_sc_hd__clkdlybuf4s25_1 $ with xrst, 263 ps to reset at tt: full-height 315 ps pulses at ff_cold
cw_rstn rstn vss 1f $ wire estimate
cw_rstb rstb vss 2f $ wire estimate

* up outputs
xupa upq vss vss vdd vdd upm sky130_fd_sc_hd__inv_2 $ two fast stages to up
xupb upm vss vss vdd vdd up sky130_fd_sc_hd__inv_2 $ drives the pump switch and its wire
xupc upq hi vss vss vdd vdd upb sky130_fd_sc_hd__nand2_1 $ stacked pull-down slows one stage to match the two of up
cw_upm upm vss 0.5f $ wire estimate

* down outputs
xdna dnq vss vss vdd vdd dnm sky130_fd_sc_hd__inv_2 $ same as xupa
xdnb dnm vss vss vdd vdd dn sky130_fd_sc_hd__inv_2 $ same as xupb
xdnc dnq hi vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_1 $ same as xupc
cw_dnm dnm vss 0.5f $ wire estimate

.ends
