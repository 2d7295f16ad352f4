* LO gate driver

.subckt lodrv ph en rest lo vclk vss

* Output inverter on vclk
xpu lo pgate vclk vclk sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 ; 40 um: lo rises in 85 ps at ss_cold and 58 ps at tt (20-80%) into 20 switch gates, about 100 fF of core track and 30 fF of wire
xpd lo ph foot vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; 16 um: lo falls in 62 ps at ss_cold and 57 ps at tt with the footer in series

* Pull-up gate shifted to vclk
* The PMOS gate follows ph through Cs, and the keeper restores its high level to vclk
* while lo is low. The PMOS then switches at the same ph level whatever vclk - vdda is.
* Driven straight from ph, its threshold moved with vclk - vdda, which stretched every
* LO high time by about 40 ps at 0.36 V and let complementary phases overlap. The overlap
* loads sum_p with a conductance pattern of 7, 10, 7, 10 units per phase edge, and that
* pattern mixes the output at LO + fbb into 3LO - fbb and 5LO + fbb.
* The bottom plate of Cs (its second terminal, on metal3) sits on ph, because on pgate
* its 18 fF to substrate would divide the coupled swing.
xcs1 pgate ph sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF: about 15 times the pull-up's gate and Miller load, so under 7% of the ph swing is lost
xkeep pgate lo vclk vclk sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23 ; 10 um: restores a wrong Cs charge within a few cycles at ss_cold and loses a few tens of mV to ph when ph falls. hvt, because in power-down it holds vclk across a preset gate

* Gate preset in reset
* Cs must hold vclk - vdda when ph is high. A driver whose ph rests low in reset (rest
* high) would otherwise start with vclk across Cs, so its first ph edge would lift the
* gate about vdda above vclk, and the keeper took over 20 ns to bring it back. Its gate
* is held at vss in reset, so the first edge lifts it to about vdda. A driver whose ph
* rests high has its gate held at vclk, which is already its running level. Every
* driver carries both presets, so the loads stay equal.
xenb_p enb en vclk vclk sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5 um: hvt, so en at vdda leaves it off with vclk 0.36 V above. In reset pgate swings with ph through the on xpre_a, and 0.42 um let that lift enb 0.1 V above vclk
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, static
xpre_a pgate enb pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: discharges Cs within the reset time
xpre_b pre rest vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: selects the drivers whose ph rests low
* The PMOS stack has en on the pgate side, so the node between its devices sits at vclk
* or follows pgate. With the static gate there, en rising at counter start lifted that
* node about 0.1 V above vclk while pgate sat at vss.
xpre_c preup rest vclk vclk sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: hvt, off with rest at vdda and vclk 0.36 V above
xpre_d pgate en preup vclk sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: hvt, off while running

* Footer, off in power-down
* Its gate sits at vdda while running, so it adds no vclk-dependent delay. With it off
* no path from vclk remains, even with vclk above vdda.
* The gate follows en through a resistor, so the footer stays on for a few ns after en
* falls. The counter's reset edge arrives about 1 ns after en, and a driver whose ph rose
* on it with the footer already off kept lo at vclk with its foot below vss, and ph then
* lifted lo and pgate above vclk.
xfoot foot foot_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 ; 24 um: 1.5 times xpd, so the stack costs little speed, and under 0.1 nA off at ff, 85 C
xfoot_delay foot_gate en vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 30 um: about 30 kohm, which with xfoot_cap and the footer's 40 fF of gate keeps the footer on past the counter's reset edge
xfoot_cap foot_gate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF: two and a half times the footer's gate, so foot rising on a lo fall barely lifts foot_gate. On the resistor alone it rode 0.1 V above vdda
xfoot_fast en en foot_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 4 um: lifts foot_gate to within a threshold of en at counter start, ahead of the first ph edge. Through the resistor alone ph rose on a half-off footer and lifted lo above vclk
xfoot_sel foot rest hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: only where ph rests low, since a hold under a resting-high ph opens a leak from vclk through xpd. Its gate is static, so a rising foot kicks no enable
xfoot_hold hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: holds foot at vss in reset, where a falling ph pulled it 0.24 V below vss through xpd

* Wire load estimates
cw_foot foot vss 3f
cw_pgate pgate vss 5f
cw_plate ph vss 18f

.ends lodrv
