* Modulus register

.subckt modulus_register vdd vss clk d0 d1 d2 q0 q1 q2

* clock buffer
xclk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_1 $ one gate input on the divider's out, which also drives the DTC; 2.1 fF against 5.4 fF for three flop clock pins
cw_clk_i clk_i vss 2f $ wire estimate, three clock pins side by side

* modulus flops
xff0 clk_i d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_2 $ q drives the divider's p pin, about 25 fF of gates and drawn wire, a fan-out near 6 for the 2x output
xff1 clk_i d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_2 $ as xff0
xff2 clk_i d2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_2 $ as xff0

.ends modulus_register
