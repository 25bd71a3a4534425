include = "signoff/sopclasram.limits.toml"

[[cell]]
name = "sopc_bitcell"
schematic = "cells/sopc_bitcell.spice"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"

[[bench]]
name = "model"
command = "python3 tools/model_bench.py"
cell = ["sopc_bitcell"]
