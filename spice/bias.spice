* Beta-multiplier bias
.subckt bias en ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda vss

* enable inverter
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: drives two small gates
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5 um: drives two small gates

* PMOS mirror
xmp1 ng pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; lvt, 20/2: 0.9 V source-gate at ss_cold leaves headroom. The mirror's ratio error sets most of the current's mismatch spread, and 10/1 let active power spread by 0.7 mA rms
xmp2 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmp1

* NMOS pair, 1 : 4
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1: 0.15 V overdrive at 20 uA
xmn2a pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1, four units set K = 4
xmn2b pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1
xmn2c pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1
xmn2d pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1
xrs rs vss vss sky130_fd_pr__res_high_po w=1 l=13 ; 4.6 kohm: sets 20 uA at tt

* start-up
* The pull-up stays on, so st sits at vdda in power-down and after any collapse to zero
* current. Once the core runs, xsense holds st near 0 V and xkick is off. It costs under
* 1 uA while running and nothing in power-down, where ng is clamped to vss.
xpull st vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/20: 0.3 to 0.9 uA over corners
xsense st ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1: holds st below 10 mV against xpull
xkick pg st sk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: pulls pg down in under 1 ns
xkicken sk en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xkick, open while disabled

* disable clamps
xpgoff pg en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: holds pg at vdda
xngoff ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: holds ng at vss

* output mirrors
xodrv ib_drv ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1: the driver takes four units, 80 uA, so that its mirror matches twice as well
xodrvb ib_drv ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xodrv
xodrvc ib_drv ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xodrv
xodrvd ib_drv ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xodrv
xobip ib_bip ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1: 20 uA
xobin ib_bin ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1: 20 uA
xobqp ib_bqp ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1: 20 uA
xobqn ib_bqn ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of xmn1: 20 uA

* wire load estimates
cw_ib_drv ib_drv vss 60f
cw_ib_bip ib_bip vss 40f
cw_ib_bin ib_bin vss 40f
cw_ib_bqp ib_bqp vss 40f
cw_ib_bqn ib_bqn vss 40f
.ends bias
