* small extracted netlist for the wiring classes
.subckt divider vdd vss fin p0 p1 p2 out
X0 out f3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 fin vss 2.5f
C1 fin xcell0_qa 1.5f
C2 xcell0_qa vss 3e-15
C3 xcell0_xffa_xmaster_x vss 0.5f
C4 xcell0_xffa_xmaster_x xcell0_xffa_xmaster_x_n 250a
.ends
