* TSPC flip-flop with reset and matched outputs

.subckt tspc_dff d ck rst q qb vdda vss

* PMOS devices are hvt, because regular 0.15 um PMOS leaks about 50 nA/um at ff, 85 C,
* except those gated by ck, which rests low in power-down and keeps them on.
* Q and QB come from two identical TSPC cores, one fed with D and one with its
* complement, so both outputs leave through one inverter after their storage node.
* The last stage of each core discharges through the other core's first-stage node,
* which has settled before the clock edge. A pull-down gated by its own precharged
* node would glitch the held-high output on every rising clock edge.

* Reset inverse
xrb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: takes rstb low within 40 ps of rst at ss_cold, which the third flop's correction needs inside one 2 GHz cycle
xrb_p rstb rst vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: five small gates, static

* Complement input with reset, nd = not (d and rstb)
xnd_n1 nd d nd_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: two in series, on the flop-to-flop path
xnd_n2 nd_s rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: matches xnd_n1
xnd_p1 nd d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: hvt, on the flop-to-flop path
xnd_p2 nd rstb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: matches xnd_p1

* Core Q, first stage gated with reset
xq1_pd q_s1 d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: hvt, with xq1_pc settles q_x inside the 2 GHz loop at ss_cold
xq1_pr q_s1 rstb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: matches xq1_pd
xq1_pc q_x ck q_s1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: regular PMOS, on whenever the clock is stopped
xq1_nd q_x d q_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: two in series, same fall as the QB core
xq1_nr q_n1 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: matches xq1_nd

* Core Q, precharged stage
xq2_p q_y ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: regular PMOS, on whenever the clock is stopped
xq2_n1 q_y q_x q_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: two in series, discharges y ahead of the storage stage
xq2_n2 q_n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: matches xq2_n1

* Core Q, storage stage and output
xq3_p q_z q_y vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um: hvt, lifts z against the output inverter's gate
xq3_n1 q_z ck q_n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: two in series, sets the clock-to-output delay of the 2 GHz loop
xq3_n2 q_n3 b_x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: matches xq3_n1
xq_rst q_z rstb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, holds z while the clock is stopped
xq_dum q_z vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: off, copies xb_rst on this core
xq4_n q q_z vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: drives a phase buffer and a flop input, about 35 fF
xq4_p q q_z vdda vdda sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2 ; 9 um: hvt, balances xq4_n

* Core QB, first stage
xb1_pd b_s1 nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: as xq1_pd
xb1_pc b_x ck b_s1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: as xq1_pc
xb1_nd b_x nd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; 0.75 um: single device, as the pair xq1_nd, xq1_nr

* Core QB, precharged stage
xb2_p b_y ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: regular PMOS, on whenever the clock is stopped
xb2_n1 b_y b_x b_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: two in series, discharges y ahead of the storage stage
xb2_n2 b_n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: matches xb2_n1

* Core QB, storage stage and output
xb3_p b_z b_y vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um: hvt, lifts z against the output inverter's gate
xb3_n1 b_z ck b_n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: two in series, sets the clock-to-output delay of the 2 GHz loop
xb3_n2 b_n3 q_x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: matches xb3_n1
xb_rst b_z rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, holds z while the clock is stopped
xb_dum b_z vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: off, copies xq_rst on this core
xb4_n qb b_z vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um: drives a phase buffer and a flop input, about 35 fF
xb4_p qb b_z vdda vdda sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2 ; 9 um: hvt, balances xb4_n

* Wire load estimates
cw_q q vss 2f
cw_qb qb vss 2f
cw_q_x q_x vss 1f
cw_b_x b_x vss 1f

.ends tspc_dff
