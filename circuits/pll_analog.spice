* PLL analog top
.subckt pll_analog vdd vss ref b0 b1 b2 b3 hold hsel p0 p1 p2 c0 c1 c2 c3 c4 c5 c6 s0 s1 s2 s3 t0 t1 t2 t3 t4 t5 fb_out sign_out clk

* Digital input drivers
xdrv_b0a b0 vss vss vdd vdd b0_n sky130_fd_sc_hd__inv_1
xdrv_b0b b0_n vss vss vdd vdd b0_i sky130_fd_sc_hd__inv_2
cw_b0_n b0_n vss 1f $ wire estimate
cw_b0_i b0_i vss 5f $ wire estimate, route to the block
xdrv_b1a b1 vss vss vdd vdd b1_n sky130_fd_sc_hd__inv_1
xdrv_b1b b1_n vss vss vdd vdd b1_i sky130_fd_sc_hd__inv_2
cw_b1_n b1_n vss 1f $ wire estimate
cw_b1_i b1_i vss 5f $ wire estimate, route to the block
xdrv_b2a b2 vss vss vdd vdd b2_n sky130_fd_sc_hd__inv_1
xdrv_b2b b2_n vss vss vdd vdd b2_i sky130_fd_sc_hd__inv_2
cw_b2_n b2_n vss 1f $ wire estimate
cw_b2_i b2_i vss 5f $ wire estimate, route to the block
xdrv_b3a b3 vss vss vdd vdd b3_n sky130_fd_sc_hd__inv_1
xdrv_b3b b3_n vss vss vdd vdd b3_i sky130_fd_sc_hd__inv_2
cw_b3_n b3_n vss 1f $ wire estimate
cw_b3_i b3_i vss 5f $ wire estimate, route to the block
xdrv_holda hold vss vss vdd vdd hold_n sky130_fd_sc_hd__inv_1
xdrv_holdb hold_n vss vss vdd vdd hold_i sky130_fd_sc_hd__inv_2
cw_hold_n hold_n vss 1f $ wire estimate
cw_hold_i hold_i vss 5f $ wire estimate, route to the block
xdrv_hsela hsel vss vss vdd vdd hsel_n sky130_fd_sc_hd__inv_1
xdrv_hselb hsel_n vss vss vdd vdd hsel_i sky130_fd_sc_hd__inv_2
cw_hsel_n hsel_n vss 1f $ wire estimate
cw_hsel_i hsel_i vss 5f $ wire estimate, route to the block
xdrv_p0a p0 vss vss vdd vdd p0_n sky130_fd_sc_hd__inv_1
xdrv_p0b p0_n vss vss vdd vdd p0_i sky130_fd_sc_hd__inv_2
cw_p0_n p0_n vss 1f $ wire estimate
cw_p0_i p0_i vss 5f $ wire estimate, route to the block
xdrv_p1a p1 vss vss vdd vdd p1_n sky130_fd_sc_hd__inv_1
xdrv_p1b p1_n vss vss vdd vdd p1_i sky130_fd_sc_hd__inv_2
cw_p1_n p1_n vss 1f $ wire estimate
cw_p1_i p1_i vss 5f $ wire estimate, route to the block
xdrv_p2a p2 vss vss vdd vdd p2_n sky130_fd_sc_hd__inv_1
xdrv_p2b p2_n vss vss vdd vdd p2_i sky130_fd_sc_hd__inv_2
cw_p2_n p2_n vss 1f $ wire estimate
cw_p2_i p2_i vss 5f $ wire estimate, route to the block
xdrv_c0a c0 vss vss vdd vdd c0_n sky130_fd_sc_hd__inv_1
xdrv_c0b c0_n vss vss vdd vdd c0_i sky130_fd_sc_hd__inv_2
cw_c0_n c0_n vss 1f $ wire estimate
cw_c0_i c0_i vss 5f $ wire estimate, route to the block
xdrv_c1a c1 vss vss vdd vdd c1_n sky130_fd_sc_hd__inv_1
xdrv_c1b c1_n vss vss vdd vdd c1_i sky130_fd_sc_hd__inv_2
cw_c1_n c1_n vss 1f $ wire estimate
cw_c1_i c1_i vss 5f $ wire estimate, route to the block
xdrv_c2a c2 vss vss vdd vdd c2_n sky130_fd_sc_hd__inv_1
xdrv_c2b c2_n vss vss vdd vdd c2_i sky130_fd_sc_hd__inv_2
cw_c2_n c2_n vss 1f $ wire estimate
cw_c2_i c2_i vss 5f $ wire estimate, route to the block
xdrv_c3a c3 vss vss vdd vdd c3_n sky130_fd_sc_hd__inv_1
xdrv_c3b c3_n vss vss vdd vdd c3_i sky130_fd_sc_hd__inv_2
cw_c3_n c3_n vss 1f $ wire estimate
cw_c3_i c3_i vss 5f $ wire estimate, route to the block
xdrv_c4a c4 vss vss vdd vdd c4_n sky130_fd_sc_hd__inv_1
xdrv_c4b c4_n vss vss vdd vdd c4_i sky130_fd_sc_hd__inv_2
cw_c4_n c4_n vss 1f $ wire estimate
cw_c4_i c4_i vss 5f $ wire estimate, route to the block
xdrv_c5a c5 vss vss vdd vdd c5_n sky130_fd_sc_hd__inv_1
xdrv_c5b c5_n vss vss vdd vdd c5_i sky130_fd_sc_hd__inv_2
cw_c5_n c5_n vss 1f $ wire estimate
cw_c5_i c5_i vss 5f $ wire estimate, route to the block
xdrv_c6a c6 vss vss vdd vdd c6_n sky130_fd_sc_hd__inv_1
xdrv_c6b c6_n vss vss vdd vdd c6_i sky130_fd_sc_hd__inv_2
cw_c6_n c6_n vss 1f $ wire estimate
cw_c6_i c6_i vss 5f $ wire estimate, route to the block
xdrv_s0a s0 vss vss vdd vdd s0_n sky130_fd_sc_hd__inv_1
xdrv_s0b s0_n vss vss vdd vdd s0_i sky130_fd_sc_hd__inv_2
cw_s0_n s0_n vss 1f $ wire estimate
cw_s0_i s0_i vss 5f $ wire estimate, route to the block
xdrv_s1a s1 vss vss vdd vdd s1_n sky130_fd_sc_hd__inv_1
xdrv_s1b s1_n vss vss vdd vdd s1_i sky130_fd_sc_hd__inv_2
cw_s1_n s1_n vss 1f $ wire estimate
cw_s1_i s1_i vss 5f $ wire estimate, route to the block
xdrv_s2a s2 vss vss vdd vdd s2_n sky130_fd_sc_hd__inv_1
xdrv_s2b s2_n vss vss vdd vdd s2_i sky130_fd_sc_hd__inv_2
cw_s2_n s2_n vss 1f $ wire estimate
cw_s2_i s2_i vss 5f $ wire estimate, route to the block
xdrv_s3a s3 vss vss vdd vdd s3_n sky130_fd_sc_hd__inv_1
xdrv_s3b s3_n vss vss vdd vdd s3_i sky130_fd_sc_hd__inv_2
cw_s3_n s3_n vss 1f $ wire estimate
cw_s3_i s3_i vss 5f $ wire estimate, route to the block
xdrv_t0a t0 vss vss vdd vdd t0_n sky130_fd_sc_hd__inv_1
xdrv_t0b t0_n vss vss vdd vdd t0_i sky130_fd_sc_hd__inv_2
cw_t0_n t0_n vss 1f $ wire estimate
cw_t0_i t0_i vss 5f $ wire estimate, route to the block
xdrv_t1a t1 vss vss vdd vdd t1_n sky130_fd_sc_hd__inv_1
xdrv_t1b t1_n vss vss vdd vdd t1_i sky130_fd_sc_hd__inv_2
cw_t1_n t1_n vss 1f $ wire estimate
cw_t1_i t1_i vss 5f $ wire estimate, route to the block
xdrv_t2a t2 vss vss vdd vdd t2_n sky130_fd_sc_hd__inv_1
xdrv_t2b t2_n vss vss vdd vdd t2_i sky130_fd_sc_hd__inv_2
cw_t2_n t2_n vss 1f $ wire estimate
cw_t2_i t2_i vss 5f $ wire estimate, route to the block
xdrv_t3a t3 vss vss vdd vdd t3_n sky130_fd_sc_hd__inv_1
xdrv_t3b t3_n vss vss vdd vdd t3_i sky130_fd_sc_hd__inv_2
cw_t3_n t3_n vss 1f $ wire estimate
cw_t3_i t3_i vss 5f $ wire estimate, route to the block
xdrv_t4a t4 vss vss vdd vdd t4_n sky130_fd_sc_hd__inv_1
xdrv_t4b t4_n vss vss vdd vdd t4_i sky130_fd_sc_hd__inv_2
cw_t4_n t4_n vss 1f $ wire estimate
cw_t4_i t4_i vss 5f $ wire estimate, route to the block
xdrv_t5a t5 vss vss vdd vdd t5_n sky130_fd_sc_hd__inv_1
xdrv_t5b t5_n vss vss vdd vdd t5_i sky130_fd_sc_hd__inv_2
cw_t5_n t5_n vss 1f $ wire estimate
cw_t5_i t5_i vss 5f $ wire estimate, route to the block

* Reference input
xref_a ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_2
xref_b ref_n vss vss vdd vdd ref_i sky130_fd_sc_hd__inv_4
cw_ref_n ref_n vss 2f $ wire estimate
cw_ref_i ref_i vss 8f $ wire estimate, to the PFD and bbpd

* Bias
xbias vdd vss ibias_cp ibias_buf ibias_dtc bias
cw_ibias_cp ibias_cp vss 5f $ wire estimate
cw_ibias_buf ibias_buf vss 5f $ wire estimate
cw_ibias_dtc ibias_dtc vss 5f $ wire estimate

* Phase detectors
xpfd vdd vss ref_i fb up upb dn dnb pfd
xbbpd vdd vss ref_i fb t0_i t1_i t2_i t3_i t4_i t5_i sign bbpd
cw_up up vss 3f $ wire estimate
cw_upb upb vss 3f $ wire estimate
cw_dn dn vss 3f $ wire estimate
cw_dnb dnb vss 3f $ wire estimate
cw_sign sign vss 2f $ wire estimate

* Pump and filter
xpump vdd vss ibias_cp ibias_buf up upb dn dnb hold_i hsel_i vctrl charge_pump
xfilter vdd vss vctrl loop_filter
cw_vctrl vctrl vss 10f $ wire estimate, filter and ring

* Oscillator and buffer
xring vdd vss vctrl b0_i b1_i b2_i b3_i osc ring_osc
xbuf vdd vss osc fout ring_buffer
cw_osc osc vss 2f $ wire estimate, 10 um to the buffer beside the last stage at 0.17 fF/um (the drawn divider's extracted routes)
cw_fout fout vss 10f $ wire estimate, 60 um to the divider's fin and the clock driver at 0.17 fF/um

* Modulus register, divider and DTC
* The register sits at the divider's out pin, so its clock branch adds no wire of note.
xpreg vdd vss div_out p0_i p1_i p2_i p0_q p1_q p2_q modulus_register
cw_p0_q p0_q vss 2f $ wire estimate, register beside the divider
cw_p1_q p1_q vss 2f $ wire estimate, register beside the divider
cw_p2_q p2_q vss 2f $ wire estimate, register beside the divider
xdiv vdd vss fout p0_q p1_q p2_q div_out divider
xdtc vdd vss ibias_dtc div_out c0_i c1_i c2_i c3_i c4_i c5_i c6_i s0_i s1_i s2_i s3_i fb dtc
cw_div_out div_out vss 3f $ wire estimate
cw_fb fb vss 8f $ wire estimate, PFD, bbpd and logic

* Outputs
xout_clk fout vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xout_fb fb vss vss vdd vdd fb_out sky130_fd_sc_hd__buf_2
xout_sign sign vss vss vdd vdd sign_out sky130_fd_sc_hd__buf_1
.ends pll_analog
