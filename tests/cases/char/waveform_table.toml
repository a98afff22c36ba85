[models]
waveform = [[0, 0], [1, 0.7], [3, 1]]
