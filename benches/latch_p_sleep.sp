* cml_dlatch_p_sleep from ideal CML sources into one cml_buf_x1
xdut d d_b clk clk_b q q_b vbn vbp stby vdut vss cml_dlatch_p_sleep
.include $ROOT/benches/latch.inc
.end
