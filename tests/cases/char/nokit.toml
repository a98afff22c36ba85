kind = "cells"
kit = "nokit"

[library]
cells = ["cml_buf_x1"]
