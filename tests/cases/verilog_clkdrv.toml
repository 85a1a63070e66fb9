# belas_clkdrv_20 description for the Verilog writer tests, until cells/belas_clkdrv_20/cell.toml exists
name = "belas_clkdrv_20"
function = "column clock driver, CLK = CK and CLKB = !CK"
kind = "driver"
width_sites = 20

[[port]]
name = "CK"
direction = "input"
layer = "Metal3"

[[port]]
name = "CLK"
direction = "output"
layer = "Metal2"

[[port]]
name = "CLKB"
direction = "output"
layer = "Metal2"

[[port]]
name = "VDD"
direction = "inout"
use = "power"
layer = "Metal1"

[[port]]
name = "VSS"
direction = "inout"
use = "ground"
layer = "Metal1"
