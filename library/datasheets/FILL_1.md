# FILL_1: filler of one site: rails, wells and implants only

uvkeep library, 12-track SKY130 template. Written by `uvkeep build` from the cell's generator and the Liberty files in library/lib (ngspice on the Magic RC extraction). The kit's figures are the kit's own: read from the sky130_fd_sc_hd Liberty file of the same corner under PDK_ROOT at the same point, its area from the kit's LEF, its devices from the kit's SPICE netlist.

Function: filler of one site: rails, wells and implants only

| pin | direction | capacitance pF, tt_025C_1v80 | capacitance pF, ss_100C_1v60 |
|---|---|---|---|
| VPWR | inout | - | - |
| VGND | inout | - | - |

![FILL_1 layout](FILL_1.svg)

Area: 1.8768 um2; the kit's nearest equivalent sky130_fd_sc_hd__fill_1: 1.2512 um2 (0.46 x 2.72 um).

Devices: uvkeep none; kit none.

| figure | tt_025C_1v80 uvkeep | tt_025C_1v80 kit | ss_100C_1v60 uvkeep | ss_100C_1v60 kit |
|---|---|---|---|---|
| leakage, nW | 0 | not in the kit's Liberty | 0 | not in the kit's Liberty |
