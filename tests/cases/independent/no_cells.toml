include = "signoff/abba_latch.limits.toml"

[library]
cells = ["cml_bias", "cml_buf_x1", "cml_dlatch_r", "cml_dlatch_p", "cml_dlatch_r_sleep"]
bias = {VBN = "open", VBP = "open", STBY = "0"}
fixture = """
xbias IREF VBN VBP STBY VDD VSS cml_bias
iref VDD IREF 20u
"""

[[cell]]
name = "cml_buf_x1"
ports = "A A_b Y Y_b VBN VBP STBY VDD VSS"
levels = {A = ["vdd - 0.35", "vdd"], A_b = ["vdd - 0.35", "vdd"], Y = ["vdd - 0.3", "vdd - 0.05"], Y_b = ["vdd - 0.3", "vdd - 0.05"]}

[[cell]]
name = "cml_dlatch_r"
ports = "D D_b CLK CLK_b Q Q_b VBN VBP STBY VDD VSS"
levels = {D = ["vdd - 0.35", "vdd"], D_b = ["vdd - 0.35", "vdd"], CLK = ["vdd - 0.35", "vdd"], CLK_b = ["vdd - 0.35", "vdd"], Q = ["vdd - 0.3", "vdd - 0.05"], Q_b = ["vdd - 0.3", "vdd - 0.05"]}

[[cell]]
name = "cml_dlatch_p"
ports = "D D_b CLK CLK_b Q Q_b VBN VBP STBY VDD VSS"
levels = {D = ["vdd - 0.35", "vdd"], D_b = ["vdd - 0.35", "vdd"], CLK = ["vdd - 0.35", "vdd"], CLK_b = ["vdd - 0.35", "vdd"], Q = ["vdd - 0.3", "vdd - 0.05"], Q_b = ["vdd - 0.3", "vdd - 0.05"]}

[[cell]]
name = "cml_dlatch_r_sleep"
ports = "D D_b CLK CLK_b Q Q_b VBN VBP STBY VDD VSS"
levels = {D = ["vdd - 0.35", "vdd"], D_b = ["vdd - 0.35", "vdd"], CLK = ["vdd - 0.35", "vdd"], CLK_b = ["vdd - 0.35", "vdd"], Q = ["vdd - 0.3", "vdd - 0.05"], Q_b = ["vdd - 0.3", "vdd - 0.05"]}

[[corner]]
name = "tt"
lib = ["tests/cases/independent/no_cells.lib"]
