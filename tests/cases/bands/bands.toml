[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "hand_clk_q_tt"
figure = "latch.clk_q_ps"
min = 82.1
max = 87.9
corners = ["tt"]

[[spec]]
name = "hand_clk_q_ss"
figure = "latch.clk_q_ps"
min = 86.5
max = 95.5
corners = ["ss"]
at = {temp = [-40, 125]}
