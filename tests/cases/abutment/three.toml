[library]
cells = ["cell_a", "cell_b", "cell_c"]
