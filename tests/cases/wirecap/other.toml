[[spec]]
name = "other_ratio"
figure = "wirecap.worst_ratio"
min = 0.7
max = 1.3
