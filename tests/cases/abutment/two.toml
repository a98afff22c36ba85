[library]
cells = ["cell_a", "cell_b"]
