* Baseband buffer
.subckt bbbuf inp inn out en ib vdda vss

* enable inverter
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: drives the header and one clamp
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5/1: enb falls over about 1.5 ns, so xoffn still holds bn while the header lifts vbuf

* supply header
* Every lvt current source sits on vbuf, so that in power-down its leakage is
* stopped by one hvt device. Their wells stay on vdda, because a well on vbuf
* would be charged from ab_a through the drain junction of xm10.
xhead vbuf enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; hvt for leakage, 40 um: under 30 mV drop at every corner

* bias input and mirrors
xdiode ib ib vbuf vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20/1: 0.2 V overdrive, so the tail keeps headroom at 0.5 V input
xtail tail ib vbuf vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 2 units: 40 uA tail
xsrcn bn ib vbuf vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1 unit: n-side class-AB stack
xsrcr nref ib vbuf vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1 unit: n reference
xsrcc vcn ib vbuf vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1 unit: cascode bias
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; regular vt: the sinks leak little with full drain voltage in power-down
xsinkp bp nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1 unit: p-side class-AB stack
xcbias vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; cascode w / 17: puts 0.2 to 0.38 V across xm5 and xm6

* bias hold
* Once the bias is on, its sink pulls ib to vss while the header is still off. At
* wake-up vbuf then rose 1.9 V above the mirror gates, and the mirrors' surge drove bn
* 0.15 V below vss and x1 and bp above vdda. xhold keeps ib at its running level until
* en rises.
xholdon ibh en vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um: about the header's drop at 20 uA
xhold ib ib ibh vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xdiode, so ib waits at its running level

* input pair
xm1 f1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/0.5: moderate inversion, 0.3 mS at tt
xm2 f2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches xm1

* folded cascode
* The pair drains sit near 0.25 V, so the pair stays saturated down to a 0.2 V input.
xm5 f1 nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2 units: 40 uA
xm6 f2 nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xm5
xm7 x1 vcn f1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode
xm8 ab_b vcn f2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode
xm9 x1 x1 vbuf vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror, 20 uA
xm10 ab_a x1 vbuf vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; feeds the floating pair

* class-AB control
xfp ab_a bp ab_b ab_a sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; xrp2 / 2 at 10 uA, own well
xfn ab_a bn ab_b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; xrn2 / 2 at 10 uA
xrp1 p1 p1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; xpo / 20
xrp2 bp bp p1 p1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; own well, weak inversion: keeps bp above 0.18 V at ss_cold
xrn2 bn bn n1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion
xrn1 n1 n1 nf1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; xno / 30, balances xfp and xfn at a 0.35 V output
xfootr nf1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; xfoot / 30

* output
xpo out ab_a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 ; 580 uA idle at tt, wide for a low source-gate voltage at ss_cold
xno out ab_b sn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; 580 uA idle at tt
xfoot sn en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; footer, about 10 mV at 600 uA
xcp out ab_a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF Miller, p side
xcn out ab_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF Miller, n side
xcs out vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF: output impedance near 45 ohm at 750 MHz

* power-down clamps
* ab_b is left free. xno may turn on, but the footer is off, and a clamp there
* would put the full supply across xfp.
xoffa ab_a en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; xpo off
xoffx x1 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; xm10 off, so ab_a cannot feed vbuf
xoffp bp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; xfp off
xoffn bn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; xfn off

* wire load estimates
cw_out out vss 10f
cw_ab_a ab_a vss 5f
cw_ab_b ab_b vss 5f
.ends bbbuf
