* Bench sources

* Differential clock from 50 ohm per side, 0.4 V peak around 0.9 V
.subckt clock_source clk_p clk_n params: freq=2e9 delay=0
vp p_src 0 sin(0.9 0.4 {freq} {delay} 0 0)
vn n_src 0 sin(0.9 0.4 {freq} {delay} 0 180)
rp p_src clk_p 50
rn n_src clk_n 50
.ends clock_source

* Baseband DAC output through 1 kohm, a tone or a DC level
* Before the delay the output holds level + peak sin(phase).
.subckt dac out params: level=0.35 peak=0 freq=15.625e6 phase=0 delay=0
vdac src 0 sin({level} {peak} {freq} {delay} 0 {phase})
rdac src out 1k
.ends dac

* Baseband DAC output through 1 kohm, stepping from the common mode to a DC level
.subckt dac_step out params: level=0.35 start=0.35 at=2n
vdac src 0 pwl(0 {start} {at} {start} {at + 1n} {level})
rdac src out 1k
.ends dac_step

* CMOS clock at vdda with 100 ps edges from 50 ohm
.subckt logic_clock out params: period=15.625n delay=0
vsrc src 0 pulse(0 {vdd} {delay} 100p 100p {period/2 - 100p} {period})
rsrc src out 50
.ends logic_clock
