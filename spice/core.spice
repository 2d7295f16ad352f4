* Weighted switching core

.subckt core lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n vss

* Each branch is n unit resistors in parallel with n unit switches in series, so the
* switch keeps the branch ratio. Every unit is its own instance and draws its own
* mismatch. The switch drain is the branch node and both sources face the sum node,
* which puts the smaller junction on the branch node.

* I quad at -45 degrees, 5 units
xr_im45_p1 bb_ip im45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_p2 bb_ip im45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_p3 bb_ip im45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_p4 bb_ip im45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_p5 bb_ip im45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_n1 bb_in im45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_n2 bb_in im45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_n3 bb_in im45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_n4 bb_in im45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_im45_n5 bb_in im45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xs_im45_pp1 im45_p lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pp2 im45_p lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pp3 im45_p lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pp4 im45_p lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pp5 im45_p lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pn1 im45_p lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pn2 im45_p lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pn3 im45_p lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pn4 im45_p lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_pn5 im45_p lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_nn1 im45_n lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_nn2 im45_n lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_nn3 im45_n lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_nn4 im45_n lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_nn5 im45_n lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_np1 im45_n lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_np2 im45_n lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_np3 im45_n lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_np4 im45_n lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_im45_np5 im45_n lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold

* I quad at 0 degrees, 7 units
xr_i0_p1 bb_ip i0_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_p2 bb_ip i0_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_p3 bb_ip i0_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_p4 bb_ip i0_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_p5 bb_ip i0_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_p6 bb_ip i0_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_p7 bb_ip i0_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_n1 bb_in i0_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_n2 bb_in i0_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_n3 bb_in i0_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_n4 bb_in i0_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_n5 bb_in i0_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_n6 bb_in i0_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_i0_n7 bb_in i0_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xs_i0_pp1 i0_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pp2 i0_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pp3 i0_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pp4 i0_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pp5 i0_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pp6 i0_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pp7 i0_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pn1 i0_p lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pn2 i0_p lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pn3 i0_p lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pn4 i0_p lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pn5 i0_p lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pn6 i0_p lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_pn7 i0_p lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_nn1 i0_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_nn2 i0_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_nn3 i0_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_nn4 i0_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_nn5 i0_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_nn6 i0_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_nn7 i0_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_np1 i0_n lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_np2 i0_n lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_np3 i0_n lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_np4 i0_n lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_np5 i0_n lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_np6 i0_n lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_i0_np7 i0_n lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold

* I quad at +45 degrees, 5 units
xr_ip45_p1 bb_ip ip45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_p2 bb_ip ip45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_p3 bb_ip ip45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_p4 bb_ip ip45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_p5 bb_ip ip45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_n1 bb_in ip45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_n2 bb_in ip45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_n3 bb_in ip45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_n4 bb_in ip45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_ip45_n5 bb_in ip45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xs_ip45_pp1 ip45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pp2 ip45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pp3 ip45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pp4 ip45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pp5 ip45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pn1 ip45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pn2 ip45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pn3 ip45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pn4 ip45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_pn5 ip45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_nn1 ip45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_nn2 ip45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_nn3 ip45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_nn4 ip45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_nn5 ip45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_np1 ip45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_np2 ip45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_np3 ip45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_np4 ip45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_ip45_np5 ip45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold

* Q quad at +45 degrees, 5 units
xr_qp45_p1 bb_qp qp45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_p2 bb_qp qp45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_p3 bb_qp qp45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_p4 bb_qp qp45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_p5 bb_qp qp45_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_n1 bb_qn qp45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_n2 bb_qn qp45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_n3 bb_qn qp45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_n4 bb_qn qp45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp45_n5 bb_qn qp45_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xs_qp45_pp1 qp45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pp2 qp45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pp3 qp45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pp4 qp45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pp5 qp45_p lo1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pn1 qp45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pn2 qp45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pn3 qp45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pn4 qp45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_pn5 qp45_p lo5 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_nn1 qp45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_nn2 qp45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_nn3 qp45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_nn4 qp45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_nn5 qp45_n lo1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_np1 qp45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_np2 qp45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_np3 qp45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_np4 qp45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp45_np5 qp45_n lo5 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold

* Q quad at +90 degrees, 7 units
xr_q90_p1 bb_qp q90_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_p2 bb_qp q90_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_p3 bb_qp q90_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_p4 bb_qp q90_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_p5 bb_qp q90_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_p6 bb_qp q90_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_p7 bb_qp q90_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_n1 bb_qn q90_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_n2 bb_qn q90_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_n3 bb_qn q90_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_n4 bb_qn q90_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_n5 bb_qn q90_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_n6 bb_qn q90_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_q90_n7 bb_qn q90_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xs_q90_pp1 q90_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pp2 q90_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pp3 q90_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pp4 q90_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pp5 q90_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pp6 q90_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pp7 q90_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pn1 q90_p lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pn2 q90_p lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pn3 q90_p lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pn4 q90_p lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pn5 q90_p lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pn6 q90_p lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_pn7 q90_p lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_nn1 q90_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_nn2 q90_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_nn3 q90_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_nn4 q90_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_nn5 q90_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_nn6 q90_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_nn7 q90_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_np1 q90_n lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_np2 q90_n lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_np3 q90_n lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_np4 q90_n lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_np5 q90_n lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_np6 q90_n lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_q90_np7 q90_n lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold

* Q quad at +135 degrees, 5 units
xr_qp135_p1 bb_qp qp135_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_p2 bb_qp qp135_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_p3 bb_qp qp135_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_p4 bb_qp qp135_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_p5 bb_qp qp135_p vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_n1 bb_qn qp135_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_n2 bb_qn qp135_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_n3 bb_qn qp135_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_n4 bb_qn qp135_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xr_qp135_n5 bb_qn qp135_n vss sky130_fd_pr__res_high_po w=1.41 l=25 ; 1.41 x 25 um: 6.3 kohm, about 0.6% sigma
xs_qp135_pp1 qp135_p lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pp2 qp135_p lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pp3 qp135_p lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pp4 qp135_p lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pp5 qp135_p lo3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pn1 qp135_p lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pn2 qp135_p lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pn3 qp135_p lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pn4 qp135_p lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_pn5 qp135_p lo7 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_nn1 qp135_n lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_nn2 qp135_n lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_nn3 qp135_n lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_nn4 qp135_n lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_nn5 qp135_n lo3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_np1 qp135_n lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_np2 qp135_n lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_np3 qp135_n lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_np4 qp135_n lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold
xs_qp135_np5 qp135_n lo7 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 x 2 um: 5% of its branch at ss_cold

* Gate dummies on even phases
* Even phases drive 14 switches against 20 on odd phases, so each even phase gets six
* dummy units, three on each sum node. A dummy's drain and source both sit on its
* sum node, so its channel forms at the same gate level as a real switch and it
* carries no current. Every phase then couples ten units into each sum node.
xd_lo0_p1 sum_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo0_p2 sum_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo0_p3 sum_p lo0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo0_n1 sum_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo0_n2 sum_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo0_n3 sum_n lo0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo2_p1 sum_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo2_p2 sum_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo2_p3 sum_p lo2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo2_n1 sum_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo2_n2 sum_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo2_n3 sum_n lo2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo4_p1 sum_p lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo4_p2 sum_p lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo4_p3 sum_p lo4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo4_n1 sum_n lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo4_n2 sum_n lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo4_n3 sum_n lo4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo6_p1 sum_p lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo6_p2 sum_p lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo6_p3 sum_p lo6 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo6_n1 sum_n lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo6_n2 sum_n lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch
xd_lo6_n3 sum_n lo6 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same unit as a switch

.ends core
