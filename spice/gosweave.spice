* gosweave macro

.subckt gosweave clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout pd seq_clk ready vdda vclk vss

xsequencer seq_clk pd bias_en cnt_run buf_en drv_en ready vdda vss sequencer
xupconverter clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout bias_en cnt_run buf_en drv_en vdda vclk vss upconverter

.ends gosweave
