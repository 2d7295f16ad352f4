* LO gate driver

.subckt lodrv ph en lo vclk vss

* Output inverter on vclk
xpu lo ph vclk vclk sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 ; 40 um: rise of about 40 ps at ss_cold into 20 switch gates and 30 fF of wire
xpd lo ph foot vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; 16 um: fall of about 35 ps at ss_cold with the footer in series

* Footer, off in power-down
* Its gate sits at vdda while running, so it adds no vclk-dependent delay. With it off
* no path from vclk remains, even with vclk above vdda.
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 ; 24 um: 1.5 times xpd, so the stack costs little speed, and under 0.1 nA off at ff, 85 C

* Wire load estimate
cw_foot foot vss 3f

.ends lodrv
