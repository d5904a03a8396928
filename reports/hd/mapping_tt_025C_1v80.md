# Yosys mapping of sky130_fd_sc_hd__tt_025C_1v80

Made by `make check-mapping` (MAPPER=luts), which ran synth/mapping.tcl on synth/aoi_tree.v with the techmap that `omber check mapping techmap` wrote from the Liberty's cell functions. Yosys 0.69+post ran with build/lib/hd/validation/omber_sky130_fd_sc_hd__tt_025C_1v80.lib (library sky130_fd_sc_hd__tt_025C_1v80), and `omber check mapping compare` read its log build/checks/hd/tt_025C_1v80/mapping_luts/yosys.log.

| cell | count | area |
|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 6 | 52.55 |
| total (aoi_tree) | 6 | 52.550400 |

Result: pass. The log holds no warning or error line, Yosys proved the mapped netlist equal to the design, and every cell that stat -liberty counts is a cell of the library at its area.
