stress test deck with the converter at xdut
.include stage_cells.inc
Xdut vbat 0 vdd top bot lx vout alt3lvl
.end
