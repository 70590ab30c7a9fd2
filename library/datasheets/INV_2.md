# INV_2: inverter, drive 2

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

uvkeep library, 12-track SKY130 template. Each section names the run its figures come from on its Run line: the build that wrote this page, which characterised the cell, ran the kit's nearest cell on the same bench and ran the DRC and LVS gates. uvkeep's timing, energy, capacitance and leakage figures are read from the Liberty files that run wrote (ngspice on the Magic RC extraction of the cell, library/lib when the views are committed). The kit's nearest cell, sky130_fd_sc_hd__inv_2, stands beside it in two ways, each labelled by its source: "kit cell, uvkeep bench: extracted and characterised here" (the kit cell's layout, from the kit's GDS under PDK_ROOT, extracted with R and C by uvkeep's own extraction and characterised by uvkeep's own characteriser at the same corner and point) and "kit's Liberty file" (read from the kit's sky130_fd_sc_hd Liberty file of the same corner at the same point).

Function: Y = !A

## Size and pins

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Size: 1.38 x 4.08 um (width x height, the cell's boundary), area 5.6304 um2 (its Liberty file). The kit's sky130_fd_sc_hd__inv_2: 1.38 x 2.72 um, 3.7536 um2 (the kit's LEF).

Pins, from uvkeep's Liberty files (max_capacitance and max_transition of the output pins are the limits STA holds them to):

| pin | direction | capacitance pF, tt_025C_1v80 | max_capacitance pF, tt_025C_1v80 | max_transition ns, tt_025C_1v80 | capacitance pF, ss_100C_1v60 | max_capacitance pF, ss_100C_1v60 | max_transition ns, ss_100C_1v60 |
|---|---|---|---|---|---|---|---|
| A | input | 0.00570 | - | - | 0.00591 | - | - |
| Y | output | - | 0.12 | 1.5 | - | 0.12 | 1.5 |
| VPWR | inout | - | - | - | - | - | - |
| VGND | inout | - | - | - | - | - | - |

![INV_2 layout](INV_2.svg)

The picture: the cell's drawn layers from source, its pin names, a layer legend and a 1 um scale bar.

## Sign-off

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Gates run on the cell by that run:

- DRC magic drc(full) (uvkeep.signoff.drc_magic) on INV_2_between_taps (build/ctx/INV_2_between_taps.gds): PASS, 0 error(s)
- DRC klayout sky130A_mr.drc (uvkeep.signoff.drc_klayout) on INV_2_between_taps (build/ctx/INV_2_between_taps.gds): PASS, 0 error(s)
- DRC template rules (uvkeep.signoff.drc_template) on INV_2_between_taps (build/ctx/INV_2_between_taps.gds): PASS, 0 error(s)
- LVS, Magic extraction and netgen (uvkeep.signoff.lvs), build/gds/INV_2.gds against src/uvkeep/cdl/INV_2.cdl: PASS

To repeat them: `uvkeep drc build/gds/INV_2.gds --top INV_2 --between-taps TAP_1` and `uvkeep lvs build/gds/INV_2.gds src/uvkeep/cdl/INV_2.cdl --cell INV_2`.

Taps: INV_2 holds no well or substrate tap; the library puts them in TAP_1. The kit's latch-up rules ask every diffusion to lie less than 15.0 um from a tap (Magic's rule text in the kit's sky130A.tech: "N-diff distance to P-tap must be < 15.0um (LU.2)"; "P-diff distance to N-tap must be < 15.0um (LU.3)"), so a row needs a TAP_1 less than 15.0 um from every diffusion of INV_2. The DRC above places it between two TAP_1 for that reason.

## Devices

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

W and L of each device: uvkeep's from its CDL (src/uvkeep/cdl/INV_2.cdl, written as source), the kit's from its SPICE netlist (sky130_fd_sc_hd.spice).

| cell | device | model | W um | L um | m |
|---|---|---|---|---|---|
| INV_2 | XMN0 | nfet_01v8 | 0.65 | 0.15 | 1 |
| INV_2 | XMN1 | nfet_01v8 | 0.65 | 0.15 | 1 |
| INV_2 | XMP0 | pfet_01v8 | 1.5 | 0.15 | 1 |
| INV_2 | XMP1 | pfet_01v8 | 1.5 | 0.15 | 1 |
| sky130_fd_sc_hd__inv_2 | X0 | nfet_01v8 | 0.65 | 0.15 | 1 |
| sky130_fd_sc_hd__inv_2 | X1 | pfet_01v8_hvt | 1 | 0.15 | 1 |
| sky130_fd_sc_hd__inv_2 | X2 | nfet_01v8 | 0.65 | 0.15 | 1 |
| sky130_fd_sc_hd__inv_2 | X3 | pfet_01v8_hvt | 1 | 0.15 | 1 |

## At the nominal point

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Input transition 0.04 ns, load 0.01 pF at the output (0.005 pF per drive, drive 2), the same for both cells.

tt_025C_1v80 (tt, 1.8 V, 25 C; RC corner nom):

| figure | INV_2, its Liberty file | kit cell, uvkeep bench: extracted and characterised here | kit's Liberty file |
|---|---|---|---|
| leakage, nW | 0.5819 | 0.002918 | 0.004248 |
| A capacitance, pF | 0.00570 | 0.00432 | 0.00446 |
| A->Y delay rise, ps | 46.1 | 72.6 | 61.4 |
| A->Y delay fall, ps | 41.8 | 40.2 | 38.6 |
| A->Y transition rise, ps | 38.8 | 67.3 | 53.1 |
| A->Y transition fall, ps | 28.8 | 28.1 | 27.3 |
| A->Y internal energy rise, fJ | 33.96 | 29.77 | 28.60 |
| A->Y internal energy fall, fJ | -21.34 | -18.64 | -19.92 |

ss_100C_1v60 (ss, 1.6 V, 100 C; RC corner max):

| figure | INV_2, its Liberty file | kit cell, uvkeep bench: extracted and characterised here | kit's Liberty file |
|---|---|---|---|
| leakage, nW | 2.913 | 0.006819 | 4.574 |
| A capacitance, pF | 0.00591 | 0.00451 | 0.00445 |
| A->Y delay rise, ps | 57.2 | 97.6 | 90.1 |
| A->Y delay fall, ps | 58.9 | 56.3 | 63.7 |
| A->Y transition rise, ps | 49.8 | 94.1 | 84.4 |
| A->Y transition fall, ps | 43.9 | 42.7 | 49.0 |
| A->Y internal energy rise, fJ | 28.10 | 24.65 | 23.45 |
| A->Y internal energy fall, fJ | -16.57 | -14.54 | -15.64 |

## At equal electrical effort

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Each cell loaded with 4 times its own input capacitance, both measured on uvkeep's bench (the characteriser's input capacitance at the nominal point: INV_2's from its Liberty file, the kit cell's from its run above), input transition 0.04 ns; both cells simulated at that load in this run.

| figure | tt_025C_1v80 INV_2 | tt_025C_1v80 sky130_fd_sc_hd__inv_2, uvkeep bench | ss_100C_1v60 INV_2 | ss_100C_1v60 sky130_fd_sc_hd__inv_2, uvkeep bench |
|---|---|---|---|---|
| A input capacitance, pF | 0.00570 | 0.00432 | 0.00591 | 0.00451 |
| A->Y load (4 x input capacitance), pF | 0.02280 | 0.01727 | 0.02364 | 0.01806 |
| A->Y delay rise, ps | 70.9 | 100.3 | 91.0 | 139.7 |
| A->Y delay fall, ps | 63.0 | 52.2 | 93.4 | 76.3 |
| A->Y transition rise, ps | 75.2 | 106.5 | 101.0 | 153.2 |
| A->Y transition fall, ps | 55.4 | 42.8 | 89.5 | 69.5 |
| A->Y internal energy rise, fJ | 55.18 | 41.81 | 45.92 | 35.15 |
| A->Y internal energy fall, fJ | -41.52 | -30.21 | -33.60 | -24.72 |

## Notes

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

- The kit's sky130_fd_sc_hd__inv_2 is drawn with pfet_01v8_hvt (high threshold); INV_2 uses the template's nfet_01v8, pfet_01v8 (values table, template.devices), whose off current is higher: most of the leakage difference below comes from that.
- Leakage at tt_025C_1v80: the kit's Liberty file gives sky130_fd_sc_hd__inv_2 0.004248 nW, 1.46 times the 0.002918 nW its own layout leaks on uvkeep's bench (extracted here, today's models). The same-bench figure is the one to compare with INV_2's 0.5819 nW (199 times the kit cell's).
- Leakage at ss_100C_1v60: the kit's Liberty file gives sky130_fd_sc_hd__inv_2 4.574 nW, 671 times the 0.006819 nW its own layout leaks on uvkeep's bench (extracted here, today's models). The same-bench figure is the one to compare with INV_2's 2.913 nW (427 times the kit cell's).
- Internal energy on the output's falling edge is negative: the Liberty files split energy as the kit's own do. The rising-edge figure is the energy drawn from VPWR less the C*V^2/2 left stored in the load; the falling-edge figure loses that C*V^2/2, which was drawn on the rise and is dumped to VGND now. So a rise and a fall sum to the cell's internal energy alone, and STA adds the load's C*V^2/2 per transition itself.
