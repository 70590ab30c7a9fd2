# INV_2: inverter, drive 2

uvkeep library, 12-track SKY130 template. Written by `uvkeep build` from the cell's generator and the Liberty files in library/lib (ngspice on the Magic RC extraction). The kit's figures are the kit's own: read from the sky130_fd_sc_hd Liberty file of the same corner under PDK_ROOT at the same point, its area from the kit's LEF, its devices from the kit's SPICE netlist.

Function: Y = !A

| pin | direction | capacitance pF, tt_025C_1v80 | capacitance pF, ss_100C_1v60 |
|---|---|---|---|
| A | input | 0.00570 | 0.00591 |
| Y | output | - | - |
| VPWR | inout | - | - |
| VGND | inout | - | - |

![INV_2 layout](INV_2.svg)

Area: 5.6304 um2; the kit's nearest equivalent sky130_fd_sc_hd__inv_2: 3.7536 um2 (1.38 x 2.72 um).

Devices: uvkeep nfet_01v8 x2, pfet_01v8 x2; kit nfet_01v8 x2, pfet_01v8_hvt x2.

At the nominal point: input transition 0.04 ns, load 0.01 pF (0.005 pF per drive, drive 2).

| figure | tt_025C_1v80 uvkeep | tt_025C_1v80 kit | ss_100C_1v60 uvkeep | ss_100C_1v60 kit |
|---|---|---|---|---|
| leakage, nW | 0.59 | 0.004248 | 2.92 | 4.574 |
| A->Y delay rise, ps | 46.1 | 61.4 | 57.2 | 90.1 |
| A->Y delay fall, ps | 41.8 | 38.6 | 58.9 | 63.7 |
| A->Y transition rise, ps | 38.8 | 53.1 | 49.8 | 84.4 |
| A->Y transition fall, ps | 28.8 | 27.3 | 43.9 | 49.0 |
| A->Y internal energy rise, fJ | 33.96 | 28.60 | 28.10 | 23.45 |
| A->Y internal energy fall, fJ | -21.34 | -19.92 | -16.57 | -15.64 |
