gosweave wake-up from power-down under the sequencer
.param flo=100e6
.param seq_period=15.625n
.param seq_delay=3n
.param span=350n

* Release pd 1 ns after a seq_clk rising edge, past the flops' removal time at every corner.
* This is the worst phase, because the synchroniser then waits almost a whole cycle.
.param release={seq_delay + 2*seq_period + 1n}

.include spice/gosweave.spice
.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Power-down release, sequencer clock at 64 MHz
vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
rpd pd_src pd 50
xseq_clk seq_clk logic_clock period={seq_period} delay={seq_delay}

* Macro leaving power-down, baseband at DC with full scale on I
xclock clk_p clk_n clock_source freq={8*flo}
xdac_ip bbi_p dac level=0.50
xdac_in bbi_n dac level=0.20
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35
xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout pd seq_clk ready vdda vclk 0 gosweave
xoffcore rfout load 0 offcore fc={flo}
cready ready 0 10f

* Record values for .control
vflo flo_probe 0 {flo}
vrel release_probe 0 {release}


* KLU solves these decks about a fifth faster than the default, with the same figures
.option klu
.tran 10p {release + span} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(load) v(ready) v(pd) v(vdda) v(flo_probe) v(release_probe)
run

* Release and ready times
let half = v(vdda)[0]/2
let flo = v(flo_probe)[0]
meas tran release_at when v(pd)=$&half fall=1
meas tran ready_at when v(ready)=$&half rise=1
let release_ns = release_at*1e9
let ready_ns = (ready_at - release_at)*1e9
echo "ready_ns = $&ready_ns"

* Hand the record to the envelope read-out
echo "flo_hz = $&flo" > wave_info.txt
echo "release_ns = $&release_ns" >> wave_info.txt
echo "ready_ns = $&ready_ns" >> wave_info.txt
wrdata wave.dat v(load)
.endc
.end
