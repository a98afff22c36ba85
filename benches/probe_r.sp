* cml_dlatch_r from ideal CML sources into one cml_buf_x1, with capacitors added on Q and Q_b
xdut d d_b clk clk_b q q_b vbn vbp stby vdut vss cml_dlatch_r
.include $ROOT/benches/latch.inc
.include $ROOT/benches/probe.inc
.end
