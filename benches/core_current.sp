gosweave core current, driven by the real LO path
.param flo=250e6
.param fbb={flo/16}
.param settle=200n
.param bb_cm=0.35
.param bb_pk=0.15

.include spice/johnson.spice
.include spice/driver.spice
.include spice/bias.spice
.include benches/offcore.inc
.include benches/sources.inc
.include benches/lo_path.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* LO path, running from the start
xlo vdda vdda ck ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdda vdda vclk 0 lo_path freq={flo}

.include benches/core_load.inc

* Record values for .control
vflo flo_probe 0 {flo}


* Step control as in chain.sp, not checked on this bench against a 4 ps cap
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
