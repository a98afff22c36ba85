[[spec]]
name = "latch_swing_tt"
figure = "latch.swing_mv"
min = 330
max = 370
corners = ["tt"]

[[spec]]
name = "latch_clk_q_tt"
figure = "latch.clk_q_ps"
min = 110
max = 150
corners = ["tt"]

[[spec]]
name = "latch_clk_q_ss"
figure = "latch.clk_q_ps"
min = 120
max = 165
corners = ["ss"]
at = {temp = [-40, 125]}

[[spec]]
name = "latch_p_clk_q_tt"
figure = "latch_p.clk_q_ps"
min = 100
max = 137.5
corners = ["tt"]

[[spec]]
name = "latch_p_clk_q_ss"
figure = "latch_p.clk_q_ps"
min = 108
max = 152
corners = ["ss"]
at = {temp = [-40, 125]}

[[spec]]
name = "latch_r_sleep_clk_q_tt"
figure = "latch_r_sleep.clk_q_ps"
min = 112
max = 152
corners = ["tt"]

[[spec]]
name = "latch_r_sleep_clk_q_ss"
figure = "latch_r_sleep.clk_q_ps"
min = 122
max = 168
corners = ["ss"]
at = {temp = [-40, 125]}

[[spec]]
name = "latch_p_sleep_clk_q_tt"
figure = "latch_p_sleep.clk_q_ps"
min = 102
max = 140
corners = ["tt"]

[[spec]]
name = "latch_p_sleep_clk_q_ss"
figure = "latch_p_sleep.clk_q_ps"
min = 110
max = 155
corners = ["ss"]
at = {temp = [-40, 125]}
