gosweave core alone, harmonic rejection with bench LO phases
.param flo=250e6
.param fbb={flo/16}
.param settle=200n
.param bb_cm=0.35
.param bb_pk=0.15
.param lo_edge=35p
.param lo_ohm=60
.param lo_extra=0

.include spice/driver.spice
.include spice/bias.spice
.include benches/offcore.inc

* Supplies
vdda vdda 0 {vdd}

* Eight LO phases at the clock supply level
* Each phase is a bench pulse through about the LO driver's output resistance at tt, so
* the core's gate load shapes the edges as a driver would see it. Phases 4 to 7 start
* high, as in the running counter, so the operating point already has every quad
* connected and the sum nodes start at the baseband level.
.subckt lo_phase out params: level=1.8 freq=250e6 index=0 edge=35p ohm=60 extra=0
vsrc src 0 pulse({index >= 4 ? level : 0} {index >= 4 ? 0 : level} {(index >= 4 ? index - 4 : index)/(8*freq) + (index >= 4 ? extra : 0)} {edge} {edge} {0.5/freq - edge + (index >= 4 ? 0 - extra : extra)} {1/freq})
rsrc src out {ohm}
.ends lo_phase
xlo0 lo0 lo_phase level={vclk} freq={flo} index=0 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}
xlo1 lo1 lo_phase level={vclk} freq={flo} index=1 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}
xlo2 lo2 lo_phase level={vclk} freq={flo} index=2 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}
xlo3 lo3 lo_phase level={vclk} freq={flo} index=3 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}
xlo4 lo4 lo_phase level={vclk} freq={flo} index=4 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}
xlo5 lo5 lo_phase level={vclk} freq={flo} index=5 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}
xlo6 lo6 lo_phase level={vclk} freq={flo} index=6 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}
xlo7 lo7 lo_phase level={vclk} freq={flo} index=7 edge={lo_edge} ohm={lo_ohm} extra={lo_extra}

.include benches/core_load.inc

* Record values for .control
vflo flo_probe 0 {flo}


* Step control as in chain.sp
* At tt hr_db read 49.03 dB against 49.02 dB with a 4 ps cap.
* KLU solves these decks about a fifth faster than the default, with the same figures
.option klu trtol=3
.tran 1p {settle + 1/fbb} {settle - 2/flo} 8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(load) i(vsense_p) i(vsense_n) v(fbb_probe) v(flo_probe)
run

* Hand the window to the harmonic read-out
let fbb = v(fbb_probe)[0]
let core_i = (i(vsense_p) - i(vsense_n))/2
let flo = v(flo_probe)[0]
echo "flo_hz = $&flo" > wave_info.txt
echo "fbb_hz = $&fbb" >> wave_info.txt
wrdata wave.dat v(rfout) v(load) core_i
.endc
.end
