* Output driver

.subckt driver sum_p sum_n rfout en ib vdda vss

* Bias diode and enable
* At ss_cold the inverter needs about 1.57 V, so the header sits in triode and the
* inverter's own threshold sets the current, with about 59 mV across the header. At tt
* and ff_hot the header saturates at about 0.2 V and mirrors its four-finger diode roughly
* 110 : 1 rather than 195 : 1, for 8.8 mA at tt. 900 fingers drew 9.8 mA there and left
* the macro 0.15 mW under the specification's 30 mW, for 0.13 dB more output power.
xdiode pg pg vdda vdda sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 ; 4 x 5 um: four header fingers at 80 uA; one finger at 20 uA let the header current spread 6% under mismatch
xpass pg en ib vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um: under 20 mV at 80 uA
xrelease pg en vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40 um: holds pg within 25 mV of vdda while enb recharges

* Wake-up kick on the header gate
* The 80 uA from the bias alone would take about 75 ns to pull the header gate down
* by 1 V, so the falling enable complement couples pg most of the way at once. The
* diode pulls it back from any overshoot within a few ns.
* Only the falling edge of enb is fast. A fast rising edge at power-down entry pushed
* pg 0.34 V above vdda at ff_hot and put 2.29 V across xpass, so enb now recharges
* through a small PMOS in 40 to 100 ns while xrelease holds pg at vdda.
* The kick's bottom plates sit on pg, where their 90 fF is small beside the header gate
* and no wire load carries it.
xenb_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: recharges the kick in about 100 ns at ss_cold
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: drives the kick capacitor in about 2 ns
xkick1 enb pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 5 x 1.8 pF: about the header gate capacitance
xkick2 enb pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xkick1
xkick3 enb pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xkick1
xkick4 enb pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xkick1
xkick5 enb pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xkick1

* Supply header
* High threshold keeps the power-down leakage near 10 nA at ff_hot, where an lvt header
* of this width would leak about 0.4 mA.
xheader vdi pg vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3900 l=0.15 nf=780 ad=565.5 as=565.5 pd=4352 ps=4352 ; 780 x 5 um: 59 mV in triode at 3.8 mA, ss_cold

* Inverter supply decoupling, bottom plates on vss
* The inverter must see a stiff supply at 250 MHz, or the header would turn its PMOS
* into a current source and the stage would stop swinging class AB.
xdecap1 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 11 x 1.8 pF: 36 ohm at 250 MHz
xdecap2 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap3 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap4 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap5 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap6 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap7 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap8 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap9 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap10 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1
xdecap11 vdi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xdecap1

* Class-AB inverter
* The gate capacitance through Cc against the core's 185 ohm costs more gain than gm
* adds, so the PMOS runs at its minimum length of 0.35 um. It carries the current with
* little more than half the gate area of an L 0.5 device and leaves the header headroom
* at ss_cold.
xn rfout x vss vss sky130_fd_pr__nfet_01v8_lvt w=350 l=0.2 nf=35 ad=50.75 as=50.75 pd=370.3 ps=370.3 ; 35 x 10 um, L 0.2: gm 94 mS at tt, 64 mS at ss_cold
xp rfout x vdi vdi sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=58 as=58 pd=423.2 ps=423.2 ; 40 x 10 um, L 0.35: 0.87 pF gate at tt, trip near 0.75 V

* Feedback resistor
* Rf mainly sets the DC point. The loop gain at 250 MHz is then about -17 dB, which keeps
* the input impedance high against the core's 185 ohm.
xrf rfout x vss sky130_fd_pr__res_high_po w=1.41 l=40 ; 40 um: 10.1 kohm

* Coupling capacitors
* Cd matches Cc so that sum_p and sum_n charge alike when the driver wakes up. The bottom
* plates (second terminal, on metal3) of both sit on the sum nodes, which the core holds
* at low impedance, so their substrate load stays off x and is the same on both sides.
xcc1 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 11 x 1.8 pF: 30 ohm at 265 MHz
xcc2 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc3 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc4 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc5 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc6 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc7 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc8 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc9 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc10 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcc11 x sum_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd1 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd2 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd3 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd4 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd5 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd6 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd7 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd8 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd9 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd10 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1
xcd11 vss sum_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; unit of xcc1

* Wire load estimates
* The bottom plates of Cc and Cd, 18 fF per 1.8 pF unit in Magic's extraction.
cw_bottom_p sum_p vss 0.2p
cw_bottom_n sum_n vss 0.2p
cw_x x vss 30f
cw_vdi vdi vss 50f
cw_pg pg vss 50f

* Input preset after the enable
* While the driver is off, the baseband nodes float up toward vdda, so when the buffers
* wake, sum_p falls by more than 1 V and Cc drives x far below the trip point. Through
* Rf alone the inverter then sits railed for over 100 ns. For about 30 ns after the
* enable rises, two series switches short x to rfout, so the inverter holds its own trip
* point while Cc charges. The delayed enable then opens them.
* When the header opens, rfout rises by about 0.8 V in 1 ns and the channel of xset2
* couples it onto setb, which a 1 um pull-up let reach 80 mV above vdda at ff_hot.
xsetr en setd vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 0.35 x 50 um: about 45 kohm
xsetc setd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF: about 30 ns to the inverter threshold
xsetb_p setb setd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; hvt: no leakage with setd low in power-down. 4 um: holds setb within 30 mV of vdda at ff_hot
xsetb_n setb setd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: drives two switch gates
xset1 x en setm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.5 ps=32.2 ; 20 um: about 25 ohm, Cc charges in about 1 ns
xset2 setm setb rfout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.5 ps=32.2 ; matches xset1

.ends driver
