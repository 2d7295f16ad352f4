* Four-flop Johnson counter, self-correcting

.subckt johnson ck run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vss

* Reset from run
xrst_n rst run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, static
xrst_p rst run vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: hvt, three flop reset pins, static

* Flops, D1 = Q4b, D2 = Q1, D3 = Q2, D4 = Q3
xff1 qb4 ck rst q1 qb1 vdda vss tspc_dff
xff2 q1 ck rst q2 qb2 vdda vss tspc_dff
xff3 q2 ck rst3 q3 qb3 vdda vss tspc_dff
xff4 q3 ck rst q4 qb4 vdda vss tspc_dff

* Third flop's reset, rst3 = not (run and (Q1 or Q3))
* The flop's own reset gating then gives D3 = Q2 and (Q1 or Q3), which equals Q2 in
* every legal state and sends the illegal loop back to 1000. The correction is kept
* off the Q2 to D3 path, which has no time to spare at 2 GHz, and Q1 or Q3 only move
* while Q2 is low, when the reset changes nothing. In the illegal loop Q1 falls, with Q3
* low or falling, on the edge into 0100 or 0101, so rst3 and the flop's rstb must settle
* within that cycle, before the next rising ck edge.
xr3_na rst3 q1 r3_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: pulls rst3 low within the cycle in which Q1 rises
xr3_nb rst3 q3 r3_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: matches xr3_na
xr3_nc r3_m run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum
xr3_pa1 r3_s1 q1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: regular vt. Two branches of two 2 um devices in series lift rst3 within 100 ps of Q1 falling at ss_cold, where 0.42 um hvt took 240 ps at tt and missed the edge under mismatch. On with no voltage across them in power-down
xr3_pb1 rst3 q3 r3_s1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: inner device of the first branch
xr3_pb2 r3_s2 q3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: the second branch puts Q3 outside and Q1 inside, so both inputs see the same load; one branch with Q1 outside left flops 1 and 2 about 5 ps later than flops 3 and 4
xr3_pa2 rst3 q1 r3_s2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: inner device of the second branch
xr3_pc rst3 run vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, hvt

* Dummy loads
* Outputs without a real flop data input get a copy of one, first stages included,
* so that every output sees the same gate load and the same Miller swing. Plain gate
* copies left about 5 ps of skew at ss_cold. The reset gate of the third flop is
* copied below.
xdn_q4_n1 dn_q4 q4 dns_q4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy of a flop input
xdn_q4_n2 dns_q4 vdda vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy
xdn_q4_p1 dn_q4 q4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdn_q4_p2 dn_q4 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdq_q4_pd dqs_q4 q4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_q4_pr dqs_q4 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_q4_pc dqx_q4 ck dqs_q4 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_q4_nd dqx_q4 q4 dqn_q4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_q4_nr dqn_q4 vdda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_q4_cx vss dqx_q4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that q_x drives
xdb_q4_pd dbs_q4 dn_q4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_q4_pc dbx_q4 ck dbs_q4 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_q4_nd dbx_q4 dn_q4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; 0.75 um: copy
xdb_q4_cx vss dbx_q4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that b_x drives
xdn_qb1_n1 dn_qb1 qb1 dns_qb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy of a flop input
xdn_qb1_n2 dns_qb1 vdda vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy
xdn_qb1_p1 dn_qb1 qb1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdn_qb1_p2 dn_qb1 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdq_qb1_pd dqs_qb1 qb1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb1_pr dqs_qb1 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb1_pc dqx_qb1 ck dqs_qb1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb1_nd dqx_qb1 qb1 dqn_qb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_qb1_nr dqn_qb1 vdda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_qb1_cx vss dqx_qb1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that q_x drives
xdb_qb1_pd dbs_qb1 dn_qb1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_qb1_pc dbx_qb1 ck dbs_qb1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_qb1_nd dbx_qb1 dn_qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; 0.75 um: copy
xdb_qb1_cx vss dbx_qb1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that b_x drives
xdn_qb2_n1 dn_qb2 qb2 dns_qb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy of a flop input
xdn_qb2_n2 dns_qb2 vdda vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy
xdn_qb2_p1 dn_qb2 qb2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdn_qb2_p2 dn_qb2 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdq_qb2_pd dqs_qb2 qb2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb2_pr dqs_qb2 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb2_pc dqx_qb2 ck dqs_qb2 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb2_nd dqx_qb2 qb2 dqn_qb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_qb2_nr dqn_qb2 vdda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_qb2_cx vss dqx_qb2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that q_x drives
xdb_qb2_pd dbs_qb2 dn_qb2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_qb2_pc dbx_qb2 ck dbs_qb2 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_qb2_nd dbx_qb2 dn_qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; 0.75 um: copy
xdb_qb2_cx vss dbx_qb2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that b_x drives
xdn_qb3_n1 dn_qb3 qb3 dns_qb3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy of a flop input
xdn_qb3_n2 dns_qb3 vdda vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy
xdn_qb3_p1 dn_qb3 qb3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdn_qb3_p2 dn_qb3 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: copy
xdq_qb3_pd dqs_qb3 qb3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb3_pr dqs_qb3 vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb3_pc dqx_qb3 ck dqs_qb3 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdq_qb3_nd dqx_qb3 qb3 dqn_qb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_qb3_nr dqn_qb3 vdda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xdq_qb3_cx vss dqx_qb3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that q_x drives
xdb_qb3_pd dbs_qb3 dn_qb3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_qb3_pc dbx_qb3 ck dbs_qb3 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: copy
xdb_qb3_nd dbx_qb3 dn_qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; 0.75 um: copy
xdb_qb3_cx vss dbx_qb3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: gate load of the two stages that b_x drives

* Copies of the third flop's reset gate and of the load on rst3
* The real gate takes Q1 and Q3, each outside in one pull-up branch and inside in the other.
* Three copies take Q2 and Q4, Q1b and Q3b, and Q2b and Q4b, so every flop output drives
* one input of one such gate, whose output swings as rst3 does.
xc1_na c1 q2 c1_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xr3_na
xc1_nb c1 q4 c1_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xr3_nb
xc1_nc c1_m run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: as xr3_nc
xc1_pa1 c1_s1 q2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pa1
xc1_pb1 c1 q4 c1_s1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pb1
xc1_pb2 c1_s2 q4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pb2
xc1_pa2 c1 q2 c1_s2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pa2
xc1_pc c1 run vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: as xr3_pc
xc1_ln c1_b c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy of the flop's rstb inverter
xc1_lp c1_b c1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xc1_lr vss c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: gate copy of the flop's b_z reset device
cw_c1 c1 vss 2f
xc2_na c2 qb1 c2_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xr3_na
xc2_nb c2 qb3 c2_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xr3_nb
xc2_nc c2_m run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: as xr3_nc
xc2_pa1 c2_s1 qb1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pa1
xc2_pb1 c2 qb3 c2_s1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pb1
xc2_pb2 c2_s2 qb3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pb2
xc2_pa2 c2 qb1 c2_s2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pa2
xc2_pc c2 run vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: as xr3_pc
xc2_ln c2_b c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy of the flop's rstb inverter
xc2_lp c2_b c2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xc2_lr vss c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: gate copy of the flop's b_z reset device
cw_c2 c2 vss 2f
xc3_na c3 qb2 c3_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xr3_na
xc3_nb c3 qb4 c3_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xr3_nb
xc3_nc c3_m run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: as xr3_nc
xc3_pa1 c3_s1 qb2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pa1
xc3_pb1 c3 qb4 c3_s1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pb1
xc3_pb2 c3_s2 qb4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pb2
xc3_pa2 c3 qb2 c3_s2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xr3_pa2
xc3_pc c3 run vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: as xr3_pc
xc3_ln c3_b c3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: copy of the flop's rstb inverter
xc3_lp c3_b c3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: copy
xc3_lr vss c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: gate copy of the flop's b_z reset device
cw_c3 c3 vss 2f

* Phase buffers, each phase from the opposite flop output
* Three stages keep the flop outputs light, which the 2 GHz loop at ss_cold needs.
* The first two stages are skewed to bring the phases to 50% duty. A storage node
* rises through two dynamic stages and falls through one, which would otherwise hold
* each phase high about 1.5% longer than low.
xpa0_n pa0 qb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: weak, delays the phase fall. 0.8 um held the LO nets at 48.8% duty at ff, 1.62 V, 85 C, and 1.1 um let complementary LO phases overlap at tt
xpa0_p pa0 qb1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: hvt, light load on the flop output
xpb0_n pb0 pa0 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: hastens the phase rise
xpb0_p pb0 pa0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: hvt, weak, delays the phase fall
xpc0_n ph0 pb0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: ph falls in 49 ps at ss_cold and 43 ps at tt (20-80%). The falling edge starts the LO driver's vclk delay, so it must be sharp
xpc0_p ph0 pb0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: hvt, ph rises in 55 ps at ss_cold and 37 ps at tt (20-80%) to turn on the LO driver's pull-down
xpa1_n pa1 qb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xpa0_n
xpa1_p pa1 qb2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: as xpa0_p
xpb1_n pb1 pa1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: as xpb0_n
xpb1_p pb1 pa1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: as xpb0_p
xpc1_n ph1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: as xpc0_n
xpc1_p ph1 pb1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: as xpc0_p
xpa2_n pa2 qb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xpa0_n
xpa2_p pa2 qb3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: as xpa0_p
xpb2_n pb2 pa2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: as xpb0_n
xpb2_p pb2 pa2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: as xpb0_p
xpc2_n ph2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: as xpc0_n
xpc2_p ph2 pb2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: as xpc0_p
xpa3_n pa3 qb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xpa0_n
xpa3_p pa3 qb4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: as xpa0_p
xpb3_n pb3 pa3 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: as xpb0_n
xpb3_p pb3 pa3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: as xpb0_p
xpc3_n ph3 pb3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: as xpc0_n
xpc3_p ph3 pb3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: as xpc0_p
xpa4_n pa4 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xpa0_n
xpa4_p pa4 q1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: as xpa0_p
xpb4_n pb4 pa4 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: as xpb0_n
xpb4_p pb4 pa4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: as xpb0_p
xpc4_n ph4 pb4 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: as xpc0_n
xpc4_p ph4 pb4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: as xpc0_p
xpa5_n pa5 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xpa0_n
xpa5_p pa5 q2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: as xpa0_p
xpb5_n pb5 pa5 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: as xpb0_n
xpb5_p pb5 pa5 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: as xpb0_p
xpc5_n ph5 pb5 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: as xpc0_n
xpc5_p ph5 pb5 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: as xpc0_p
xpa6_n pa6 q3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xpa0_n
xpa6_p pa6 q3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: as xpa0_p
xpb6_n pb6 pa6 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: as xpb0_n
xpb6_p pb6 pa6 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: as xpb0_p
xpc6_n ph6 pb6 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: as xpc0_n
xpc6_p ph6 pb6 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: as xpc0_p
xpa7_n pa7 q4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: as xpa0_n
xpa7_p pa7 q4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 3.5 um: as xpa0_p
xpb7_n pb7 pa7 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58 ; 4.5 um: as xpb0_n
xpb7_p pb7 pa7 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8.5 l=0.15 nf=2 ad=1.23 as=2.46 pd=9.08 ps=18.2 ; 8.5 um: as xpb0_p
xpc7_n ph7 pb7 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 ; 14 um: as xpc0_n
xpc7_p ph7 pb7 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 ; 36 um: as xpc0_p

* Wire load estimates
cw_q1 q1 vss 4f
cw_q2 q2 vss 4f
cw_q3 q3 vss 4f
cw_q4 q4 vss 4f
cw_qb1 qb1 vss 4f
cw_qb2 qb2 vss 4f
cw_qb3 qb3 vss 4f
cw_qb4 qb4 vss 4f
cw_rst rst vss 5f
cw_rst3 rst3 vss 2f

.ends johnson
