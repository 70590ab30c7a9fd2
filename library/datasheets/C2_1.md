# C2_1: 2-input Muller C-element: Y rises when A and B are high, falls when both are low, holds otherwise

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

uvkeep library, 12-track SKY130 template. Each section names the run its figures come from on its Run line: the build that wrote this page, which characterised the cell, ran the kit's nearest cell on the same bench and ran the DRC and LVS gates. uvkeep's timing, energy, capacitance and leakage figures are read from the Liberty files that run wrote (ngspice on the Magic RC extraction of the cell, library/lib when the views are committed). The kit has no C-element; its stand-in sky130_fd_sc_hd__maj3_1 (its output fed back to one input) is not set beside it on this page yet (listed unmet: view:datasheet:C2_1).

Function: Y = (A&B)|(Y&(A|B)) (the next-state rule: Y on the right is the value the cell holds)

## Size and pins

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Size: 3.22 x 4.08 um (width x height, the cell's boundary), area 13.1376 um2 (its Liberty file). The kit's sky130_fd_sc_hd__maj3_1: 3.68 x 2.72 um, 10.0096 um2 (the kit's LEF).

Pins, from uvkeep's Liberty files (max_capacitance and max_transition of the output pins are the limits STA holds them to):

| pin | direction | capacitance pF, tt_025C_1v80 | max_capacitance pF, tt_025C_1v80 | max_transition ns, tt_025C_1v80 | capacitance pF, ss_100C_1v60 | max_capacitance pF, ss_100C_1v60 | max_transition ns, ss_100C_1v60 |
|---|---|---|---|---|---|---|---|
| A | input | 0.00534 | - | - | 0.00527 | - | - |
| B | input | 0.00549 | - | - | 0.00560 | - | - |
| Y | output | - | 0.06 | 1.5 | - | 0.06 | 1.5 |
| VPWR | inout | - | - | - | - | - | - |
| VGND | inout | - | - | - | - | - | - |

![C2_1 layout](C2_1.svg)

The picture: the cell's drawn layers from source, its pin names, a layer legend and a 1 um scale bar.

## Sign-off

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Gates run on the cell by that run:

- DRC magic drc(full) (uvkeep.signoff.drc_magic) on C2_1_between_taps (build/ctx/C2_1_between_taps.gds): PASS, 0 error(s)
- DRC klayout sky130A_mr.drc (uvkeep.signoff.drc_klayout) on C2_1_between_taps (build/ctx/C2_1_between_taps.gds): PASS, 0 error(s)
- DRC template rules (uvkeep.signoff.drc_template) on C2_1_between_taps (build/ctx/C2_1_between_taps.gds): PASS, 0 error(s)
- LVS, Magic extraction and netgen (uvkeep.signoff.lvs), build/gds/C2_1.gds against src/uvkeep/cdl/C2_1.cdl: PASS

To repeat them: `uvkeep drc build/gds/C2_1.gds --top C2_1 --between-taps TAP_1` and `uvkeep lvs build/gds/C2_1.gds src/uvkeep/cdl/C2_1.cdl --cell C2_1`.

Taps: C2_1 holds no well or substrate tap; the library puts them in TAP_1. The kit's latch-up rules ask every diffusion to lie less than 15.0 um from a tap (Magic's rule text in the kit's sky130A.tech: "N-diff distance to P-tap must be < 15.0um (LU.2)"; "P-diff distance to N-tap must be < 15.0um (LU.3)"), so a row needs a TAP_1 less than 15.0 um from every diffusion of C2_1. The DRC above places it between two TAP_1 for that reason.

## Devices

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

W and L of each device: uvkeep's from its CDL (src/uvkeep/cdl/C2_1.cdl, written as source), the kit's from its SPICE netlist (sky130_fd_sc_hd.spice).

| cell | device | model | W um | L um | m |
|---|---|---|---|---|---|
| C2_1 | XMN0 | nfet_01v8 | 0.45 | 0.15 | 1 |
| C2_1 | XMN1 | nfet_01v8 | 0.45 | 0.15 | 1 |
| C2_1 | XMN2 | nfet_01v8 | 0.45 | 0.15 | 1 |
| C2_1 | XMN3 | nfet_01v8 | 0.45 | 0.15 | 1 |
| C2_1 | XMN4 | nfet_01v8 | 0.45 | 0.15 | 1 |
| C2_1 | XMN5 | nfet_01v8 | 0.45 | 0.15 | 1 |
| C2_1 | XMP0 | pfet_01v8 | 1.2 | 0.15 | 1 |
| C2_1 | XMP1 | pfet_01v8 | 1.2 | 0.15 | 1 |
| C2_1 | XMP2 | pfet_01v8 | 1.2 | 0.15 | 1 |
| C2_1 | XMP3 | pfet_01v8 | 1.2 | 0.15 | 1 |
| C2_1 | XMP4 | pfet_01v8 | 1.2 | 0.15 | 1 |
| C2_1 | XMP5 | pfet_01v8 | 1.2 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X0 | pfet_01v8_hvt | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X1 | nfet_01v8 | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X2 | nfet_01v8 | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X4 | nfet_01v8 | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X5 | nfet_01v8 | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X6 | pfet_01v8_hvt | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X7 | pfet_01v8_hvt | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X8 | pfet_01v8_hvt | 1 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X9 | nfet_01v8 | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X10 | nfet_01v8 | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X11 | pfet_01v8_hvt | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X12 | pfet_01v8_hvt | 0.42 | 0.15 | 1 |
| sky130_fd_sc_hd__maj3_1 | X13 | pfet_01v8_hvt | 0.42 | 0.15 | 1 |

## At the nominal point

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Input transition 0.04 ns, load 0.005 pF at the output (0.005 pF per drive, drive 1), the same for both cells.

tt_025C_1v80 (tt, 1.8 V, 25 C; RC corner nom):

| figure | C2_1, its Liberty file |
|---|---|
| leakage, nW | 0.5759 |
| A capacitance, pF | 0.00534 |
| B capacitance, pF | 0.00549 |
| A->Y delay rise, ps | 168.9 |
| A->Y delay fall, ps | 167.8 |
| A->Y transition rise, ps | 71.2 |
| A->Y transition fall, ps | 72.5 |
| A->Y internal energy rise, fJ | 23.09 |
| A->Y internal energy fall, fJ | 21.11 |
| B->Y delay rise, ps | 161.0 |
| B->Y delay fall, ps | 174.0 |
| B->Y transition rise, ps | 71.1 |
| B->Y transition fall, ps | 72.5 |
| B->Y internal energy rise, fJ | 20.53 |
| B->Y internal energy fall, fJ | 22.23 |

ss_100C_1v60 (ss, 1.6 V, 100 C; RC corner max):

| figure | C2_1, its Liberty file |
|---|---|
| leakage, nW | 3.226 |
| A capacitance, pF | 0.00527 |
| B capacitance, pF | 0.00560 |
| A->Y delay rise, ps | 279.0 |
| A->Y delay fall, ps | 253.3 |
| A->Y transition rise, ps | 99.5 |
| A->Y transition fall, ps | 118.6 |
| A->Y internal energy rise, fJ | 19.06 |
| A->Y internal energy fall, fJ | 17.64 |
| B->Y delay rise, ps | 264.9 |
| B->Y delay fall, ps | 259.9 |
| B->Y transition rise, ps | 99.3 |
| B->Y transition fall, ps | 118.6 |
| B->Y internal energy rise, fJ | 16.99 |
| B->Y internal energy fall, fJ | 18.87 |

## At equal electrical effort

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

The kit's stand-in sky130_fd_sc_hd__maj3_1 is not set beside C2_1 yet: no equal-effort figure.

## Notes

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

- Internal energy on the output's falling edge is negative: the Liberty files split energy as the kit's own do. The rising-edge figure is the energy drawn from VPWR less the C*V^2/2 left stored in the load; the falling-edge figure loses that C*V^2/2, which was drawn on the rise and is dumped to VGND now. So a rise and a fall sum to the cell's internal energy alone, and STA adds the load's C*V^2/2 per transition itself.
