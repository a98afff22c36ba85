kit = "ihp-sg13g2"

[models]
waveform = [[0, 0], [1, "0.7x"], [3, 1]]
