gosweave carrier with every enable held high
.param flo=100e6

* The carrier rings up through the match and still moves 0.03 dB per five periods at
* 200 ns at tt. At 250 ns it reads within 0.001 dB of a 385 ns run at every corner.
.param span=250n

.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Upconverter enabled from time zero, the same stimulus as the wake-up deck
xclock clk_p clk_n clock_source freq={8*flo}
xdac_ip bbi_p dac level=0.50
xdac_in bbi_n dac level=0.20
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35
xref clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout vdda vdda vdda vdda vdda vclk 0 upconverter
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
