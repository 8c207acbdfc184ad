* clock held low, so every latch is transparent
vclk clk 0 0

* cell lines driven together, high for code 255
vlines lines 0 {vdd}
rline_t1 lines t1 50
rline_t2 lines t2 50
rline_t3 lines t3 50
rline_t4 lines t4 50
rline_t5 lines t5 50
rline_t6 lines t6 50
rline_t7 lines t7 50
rline_t8 lines t8 50
rline_t9 lines t9 50
rline_t10 lines t10 50
rline_t11 lines t11 50
rline_t12 lines t12 50
rline_t13 lines t13 50
rline_t14 lines t14 50
rline_t15 lines t15 50
rline_b3 lines b3 50
rline_b2 lines b2 50
rline_b1 lines b1 50
rline_b0 lines b0 50
