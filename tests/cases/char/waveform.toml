include = ["signoff/abba_latch.limits.toml", "tests/cases/char/waveform_table.toml"]

[library]
cells = ["cml_buf_x1"]
