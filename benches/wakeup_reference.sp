gosweave carrier with every enable held high
.param flo=100e6

* The carrier rings up through the match and still moves 0.03 dB per five periods at
* 200 ns at tt. At 250 ns it reads within 0.001 dB of a 385 ns run at every corner.
.param span=250n
.param release=2n
.param bb_cm=0.35

.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Upconverter enabled from time zero, the same stimulus as the wake-up deck
* As in the chain bench, the counter is held in reset at the operating point and the I
* pair steps out from the common mode after it. With the counter running at time zero
* the operating point fell back to a transient one, which took over 30 minutes at tt.
xclock clk_p clk_n clock_source freq={8*flo}
xdac_ip bbi_p dac_step level=0.50 start={bb_cm} at={release}
xdac_in bbi_n dac_step level=0.20 start={bb_cm} at={release}
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35
vrun run_src 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
rrun run_src cnt_run 1k
xref clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout vdda cnt_run vdda vdda vdda vclk 0 upconverter
xoffcore rfout load 0 offcore fc={flo}

* Record values for .control
vflo flo_probe 0 {flo}


* KLU solves these decks about a fifth faster than the default, with the same figures
.option klu
.tran 10p {span} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(load) v(flo_probe)
run

* Hand the record to the envelope read-out
let flo = v(flo_probe)[0]
echo "flo_hz = $&flo" > wave_info.txt
wrdata wave.dat v(load)
.endc
.end
