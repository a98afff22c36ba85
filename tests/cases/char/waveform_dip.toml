kit = "ihp-sg13g2"

[models]
waveform = [[0, 0], [1, -0.001], [2, 0.7], [4, 1]]
