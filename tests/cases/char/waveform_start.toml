kit = "ihp-sg13g2"

[models]
waveform = [[0, 0.01], [1, 0.7], [3, 1]]
