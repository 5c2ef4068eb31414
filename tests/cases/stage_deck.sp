stress test deck with the power stage at xpwr
.include stage_cells.inc
Xpwr vbat 0 vdd top bot lx vout alt3lvl_power
.end
