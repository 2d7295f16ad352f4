* Clock buffer, AC-coupled self-biased inverters

.subckt clkbuf clk_p clk_n en ck vdda vss

* Every PMOS outside the self-biased stages is hvt, because regular 0.15 um PMOS leaks
* about 50 nA/um at ff, 85 C. In power-down the self-biased stages lose their header
* and footer and are pinned to opposite rails, so every node is static and ck rests low.

* Enable inverse
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, static
xenb_p enb en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: hvt, four gates, static

* Input coupling, about 200 fF per side
* The bottom plates (second terminal, on metal3) sit on the clock pins, which the 50 ohm
* source holds, so that their 4 fF to substrate stays off the inverter inputs.
xcc_p a_p clk_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 10 x 10 um: about 5 times the inverter's input capacitance
xcc_n a_n clk_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matches xcc_p

* Self-biased inverter, positive side
xsp_h hp enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 ; 16 um: hvt header, off in power-down, twice xsp_p
xsp_p b_p a_p hp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: regular PMOS, an hvt one leaves no overdrive at ss_cold
xsp_n b_p a_p fp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um: gain at 2 GHz at ss_cold, where the bias point leaves little overdrive
xsp_f fp en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: footer, off in power-down
xrf_p b_p a_p vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 um: about 20 kohm. Across the stage gain of 8.6 at tt and 2.5 at ss_cold it puts the input high-pass corner at 306 and 90 MHz, well below the 800 MHz lowest clock
xsp_pin b_p en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, pins b_p high in power-down
xsp_dum b_p vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: off, copies xsn_pin

* Self-biased inverter, negative side
xsn_h hn enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 ; 16 um: as xsp_h
xsn_p b_n a_n hn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: as xsp_p
xsn_n b_n a_n fn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um: as xsp_n
xsn_f fn en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: as xsp_f
xrf_n b_n a_n vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 um: as xrf_p
xsn_pin b_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, pins b_n low in power-down
xsn_dum b_n vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: off, copies xsp_pin

* Input shunts in power-down
* With the clock running, Cc would keep about 0.38 V of clock on a_p and a_n around the
* rails they rest on, which took a device 0.38 V past the supply. Each input is shunted
* to the rail it already rests on, so no current flows. Each side carries the other
* side's shunt as an off dummy, so both see the same load while running.
xsh_p a_p en vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=21.2 ps=42.3 ; 40 um: about 60 ohm at ff_hot, 25 mV of an 800 MHz clock left through 1 kohm of Cc
xsh_pd a_p vss vdda vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: off, copies xsh_n, source on vdda so it leaks nothing in power-down
xsh_n a_n enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: as strong as xsh_p
xsh_nd a_n vdda vss vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=21.2 ps=42.3 ; 40 um: off, copies xsh_p, source on vss so it leaks nothing in power-down

* Second stage, a scaled copy of the self-biased inverter
* Its threshold then tracks the first stage's bias point over corners. An hvt stage
* here sat 0.1 V off that point at ss_cold and cut the clock duty to 30%. Each side
* has its own header, because a shared one is held at vdda by the side whose PMOS is
* on, and the other side's regular PMOS then leaks about 0.25 uA at ff, 85 C.
xcp_h hcp enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: hvt header, one per side
xcp_p c_p b_p hcp vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; 6 um: same ratio as xsp_p and xsp_n
xcp_n c_p b_p fcp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um: same ratio as xsp_n
xcp_f fcp en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um: footer, one per side
xcn_h hcn enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: as xcp_h
xcn_p c_n b_n hcn vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; 6 um: as xcp_p
xcn_n c_n b_n fcn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um: as xcp_n
xcn_f fcn en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um: as xcp_f
xcp_pin c_p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, pins c_p low in power-down
xcn_pin c_n en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, hvt, pins c_n high in power-down
xcp_dum c_p vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: off, copies xcn_pin
xcn_dum c_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: off, copies xcp_pin

* Weak cross-coupled pair to square and align the two sides
xxp_n c_n c_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: minimum, a third of the second stage
xxp_p c_n c_p vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 0.84 um: hvt, a third of the second stage
xxn_n c_p c_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 um: as xxp_n
xxn_p c_p c_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 0.84 um: as xxp_p

* Predriver, both sides
xi3p_n d_p c_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: fan-out of about 4
xi3p_p d_p c_p vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: hvt, strong enough to keep ck at 50% duty at ss_cold
xi3n_n d_n c_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: as xi3p_n
xi3n_p d_n c_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 8 um: as xi3p_p

* Clock driver, and its gate load copied on the negative side
xi4_n ck d_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; 10 um: eight flop cores, four input copies and 15 fF of wire, about 130 fF
xi4_p ck d_p vdda vdda sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7 ; 30 um: hvt, balances xi4_n
xi4d_n vss d_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; 10 um: gate copy of xi4_n
xi4d_p vdda d_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7 ; 30 um: gate copy of xi4_p

* Wire load estimates
cw_plate_p clk_p vss 4f
cw_plate_n clk_n vss 4f
cw_a_p a_p vss 2f
cw_a_n a_n vss 2f
cw_b_p b_p vss 2f
cw_b_n b_n vss 2f
cw_c_p c_p vss 2f
cw_c_n c_n vss 2f
cw_d_p d_p vss 2f
cw_d_n d_n vss 2f

.ends clkbuf
