* Multi-modulus divider, CPL JK cells
* Widths in the cells are three times the first sizing, which assumed 1 to 3 fF of wire a node;
* the drawn cell has 5 to 25 fF, and its wire-to-device ratio must stay near the first sizing's

* Master latch, clocked CPL with weak level keepers
.subckt cpl_master vdd vss clk d d_n q q_n
xpass_d x clk d vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ lvt pass, writes through the JK mux in half a 1.35 GHz cycle against the drawn cell's 5 fF a node
xpass_dn x_n clk d_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches the true rail
xkeep_x x x_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak keeper, restores the pass high level and loses to three or four series lvt devices
xkeep_xn x_n x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ keeper of the complement rail
xinv_qn_n q_n x vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restoring inverter, drives one slave pass device
xinv_qn_p q_n x vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ pfet 1.5 times the nfet, lowers the threshold for the pass high level
xinv_q_n q x_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restoring inverter of the complement rail
xinv_q_p q x_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ pfet 1.5 times the nfet
.ends cpl_master

* Slave latch, keepers twice as strong because one pass device writes it
.subckt cpl_slave vdd vss clk d d_n q q_n
xpass_d x clk d vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ lvt pass, short clock-to-Q into the drawn wiring
xpass_dn x_n clk d_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches the true rail
xkeep_x x x_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ keeper at minimum length, pulls the rising rail up once the other rail falls
xkeep_xn x_n x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ keeper of the complement rail
xinv_qn_n q_n x vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ restoring inverter, drives about six pass devices and the output buffer
xinv_qn_p q_n x vdd vdd sky130_fd_pr__pfet_01v8 w=5.67 l=0.15 ad=1.644 as=1.644 pd=11.92 ps=11.92 $ pfet 1.5 times the nfet, lowers the threshold for the pass high level
xinv_q_n q x_n vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ restoring inverter of the complement rail
xinv_q_p q x_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.67 l=0.15 ad=1.644 as=1.644 pd=11.92 ps=11.92 $ pfet 1.5 times the nfet
.ends cpl_slave

* JK flip-flop, rising edge, next state Q = J.not(Q) + not(K).Q from a CPL mux
.subckt cpl_jkff vdd vss clk clk_n j j_n k k_n q q_n
xmux_j y q_n j vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ passes J while Q is low, sized with the latch pass
xmux_k y q k_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ passes not(K) while Q is high
xmux_jn y_n q_n j_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ complement rail
xmux_kn y_n q k vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ complement rail
xkeep_y y y_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper, restores the pass high level so that wire coupling cannot flip the mux output
xkeep_yn y_n y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper of the complement rail
xmaster vdd vss clk_n y y_n master master_n cpl_master
xslave vdd vss clk master master_n q q_n cpl_slave
.ends cpl_jkff

* Divide-by-2/3 cell: JA = QA + QB, KA = 1, JB = not(m.QA), KB = 1, m = p.modin
.subckt div23_cell vdd vss fin modin modin_n p fout modout modout_n

* clock complement
xclk_n clk_n fin vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives four master pass gates, about one FO4
xclk_p clk_n fin vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ pfet twice the nfet

* modulus gate m = p.modin
xp_n p_n p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ p is quasi-static, three times minimum only to share the cell's device height
xp_p p_n p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ pfet twice the nfet
xmod_1 m p modin vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ p on the gate so the late modin sees one pass device
xmod_2 m p_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holds m low while p is low; source on vss, because from p a rising p lifts m before p_n falls
xmod_3 m_n p modin_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ complement rail
xmod_4 m_n p_n p_n vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ complement rail

xkeep_m m m_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper, m_n comes from a diode-connected pass and sits a threshold low without it
xkeep_mn m_n m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper

* JA = QA + QB
xja_1 ja qb qb vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL OR, on the divide-by-2 path
xja_2 ja qb_n qa vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL OR
xja_3 ja_n qb qb_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL NOR
xja_4 ja_n qb_n qa_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL NOR
xkeep_ja ja ja_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper, same size as the mux keepers
xkeep_jan ja_n ja vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper
xffa vdd vss fin clk_n ja ja_n vdd vss qa qa_n cpl_jkff

* JB = not(m.QA)
xjb_1 jb qa m_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL NAND, carries the late modin
xjb_2 jb qa_n qa_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL NAND
xjb_3 jb_n qa m vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL AND, carries the late modin
xjb_4 jb_n qa_n qa vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL AND
xkeep_jb jb jb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper
xkeep_jbn jb_n jb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper
xffb vdd vss fin clk_n jb jb_n vdd vss qb qb_n cpl_jkff

* modout = modin.QA
xand_o1 mo qa modin vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL AND, on the path back to the faster cell
xand_o2 mo qa_n qa vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL AND
xand_o3 mo_n qa modin_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL NAND
xand_o4 mo_n qa_n qa_n vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ CPL NAND
xkeep_mo mo mo_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper at minimum length, one pass device writes it
xkeep_mon mo_n mo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ level keeper
xmo_n modout mo_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the faster cell's modulus gate and wire
xmo_p modout mo_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ pfet 1.5 times the nfet, lowers the threshold for the pass high level
xmon_n modout_n mo vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ complement rail
xmon_p modout_n mo vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ pfet 1.5 times the nfet

* output buffer from the fast QB rail
xob_n fo_n qb vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ first stage, QB rises early because its slave rail falls through the pass device
xob_p fo_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ pfet twice the nfet
xout_n fout fo_n vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ clocks the next cell, about five of its gates and wire
xout_p fout fo_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.192 as=2.192 pd=15.7 ps=15.7 $ pfet twice the nfet

.ends div23_cell

* Vaucher chain of three cells, out = QB of the last cell
.subckt divider vdd vss fin p0 p1 p2 out
xcell0 vdd vss fin mod1 mod1_n p0 f1 mod0 mod0_n div23_cell
xcell1 vdd vss f1 mod2 mod2_n p1 f2 mod1 mod1_n div23_cell
xcell2 vdd vss f2 vdd vss p2 f3 mod2 mod2_n div23_cell
xob_n out_n f3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first buffer stage, fan-out three
xob_p out_n f3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pfet twice the nfet
xo_n out out_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the DTC input, about 5 fF and an inverter
xo_p out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pfet twice the nfet
.ends divider
