# C2_1: 2-input Muller C-element: Y rises when A and B are high, falls when both are low, holds otherwise

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

uvkeep library, 12-track SKY130 template. Each section names the run its figures come from on its Run line: the build that wrote this page, which characterised the cell, ran the kit's nearest cell on the same bench and ran the DRC and LVS gates. uvkeep's timing, energy, capacitance and leakage figures are read from the Liberty files that run wrote (ngspice on the Magic RC extraction of the cell, library/lib when the views are committed). The kit has no cell like C2_1; its stand-in is sky130_fd_sc_hd__maj3_1 composed as the manifest says (its pins C and X joined as Y), so that it holds state as C2_1 does. It stands beside C2_1 in two ways, each labelled by its source: "kit cell, uvkeep bench: extracted and characterised here" (the kit cell's layout, from the kit's GDS under PDK_ROOT, extracted with R and C by uvkeep's own extraction, wrapped in a subcircuit that joins those pins, and characterised by uvkeep's own characteriser as a cell that holds state, from its start states as C2_1 is, at the same corner and point) and "kit's Liberty file" (read from the kit's sky130_fd_sc_hd Liberty file of the same corner at the same point: the kit's tables of sky130_fd_sc_hd__maj3_1 alone, nothing fed back, its pins named as C2_1's; the kit file's own arc conditions, not C2_1's start states).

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

| figure | C2_1, its Liberty file | kit cell, uvkeep bench: extracted and characterised here | kit's Liberty file |
|---|---|---|---|
| leakage, nW | 0.5759 | 0.006283 | 0.00209 |
| A capacitance, pF | 0.00534 | 0.00317 | 0.00275 |
| B capacitance, pF | 0.00549 | 0.00262 | 0.00254 |
| A->Y delay rise, ps | 168.9 | 194.8 | 160.8 |
| A->Y delay fall, ps | 167.8 | 359.2 | 354.7 |
| A->Y transition rise, ps | 71.2 | 117.8 | 70.4 |
| A->Y transition fall, ps | 72.5 | 99.5 | 74.1 |
| A->Y internal energy rise, fJ | 23.09 | 24.04 | 19.72 |
| A->Y internal energy fall, fJ | 21.11 | 15.86 | 7.31 |
| B->Y delay rise, ps | 161.0 | 197.1 | 155.5 |
| B->Y delay fall, ps | 174.0 | 364.4 | 339.9 |
| B->Y transition rise, ps | 71.1 | 117.8 | 71.3 |
| B->Y transition fall, ps | 72.5 | 99.1 | 79.4 |
| B->Y internal energy rise, fJ | 20.53 | 25.38 | 19.77 |
| B->Y internal energy fall, fJ | 22.23 | 15.00 | 4.19 |

ss_100C_1v60 (ss, 1.6 V, 100 C; RC corner max):

| figure | C2_1, its Liberty file | kit cell, uvkeep bench: extracted and characterised here | kit's Liberty file |
|---|---|---|---|
| leakage, nW | 3.226 | 0.01028 | 3.674 |
| A capacitance, pF | 0.00527 | 0.00315 | 0.00263 |
| B capacitance, pF | 0.00560 | 0.00257 | 0.00245 |
| A->Y delay rise, ps | 279.0 | 324.2 | 304.8 |
| A->Y delay fall, ps | 253.3 | 630.6 | 764.3 |
| A->Y transition rise, ps | 99.5 | 173.7 | 119.7 |
| A->Y transition fall, ps | 118.6 | 163.8 | 165.9 |
| A->Y internal energy rise, fJ | 19.06 | 19.57 | 15.99 |
| A->Y internal energy fall, fJ | 17.64 | 13.64 | 4.95 |
| B->Y delay rise, ps | 264.9 | 326.4 | 289.0 |
| B->Y delay fall, ps | 259.9 | 648.0 | 765.6 |
| B->Y transition rise, ps | 99.3 | 173.7 | 127.4 |
| B->Y transition fall, ps | 118.6 | 163.4 | 161.1 |
| B->Y internal energy rise, fJ | 16.99 | 20.65 | 15.42 |
| B->Y internal energy fall, fJ | 18.87 | 13.00 | 3.88 |

## At equal electrical effort

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

Each cell loaded with 4 times its own input capacitance, both measured on uvkeep's bench (the characteriser's input capacitance at the nominal point: C2_1's from its Liberty file, the kit cell's from its run above), input transition 0.04 ns; both cells simulated at that load in this run.

| figure | tt_025C_1v80 C2_1 | tt_025C_1v80 sky130_fd_sc_hd__maj3_1, uvkeep bench | ss_100C_1v60 C2_1 | ss_100C_1v60 sky130_fd_sc_hd__maj3_1, uvkeep bench |
|---|---|---|---|---|
| A input capacitance, pF | 0.00534 | 0.00317 | 0.00527 | 0.00315 |
| A->Y load (4 x input capacitance), pF | 0.02136 | 0.01267 | 0.02106 | 0.01260 |
| A->Y delay rise, ps | 248.7 | 253.9 | 382.4 | 406.5 |
| A->Y delay fall, ps | 251.9 | 404.1 | 385.9 | 700.6 |
| A->Y transition rise, ps | 181.3 | 197.1 | 234.8 | 279.1 |
| A->Y transition fall, ps | 173.2 | 134.0 | 281.7 | 217.0 |
| A->Y internal energy rise, fJ | 50.17 | 36.71 | 40.36 | 29.48 |
| A->Y internal energy fall, fJ | -5.51 | 3.85 | -2.67 | 4.15 |
| B input capacitance, pF | 0.00549 | 0.00262 | 0.00560 | 0.00257 |
| B->Y load (4 x input capacitance), pF | 0.02197 | 0.01046 | 0.02241 | 0.01029 |
| B->Y delay rise, ps | 243.4 | 239.5 | 375.9 | 384.2 |
| B->Y delay fall, ps | 261.3 | 397.4 | 403.2 | 698.5 |
| B->Y transition rise, ps | 185.2 | 174.2 | 246.1 | 246.8 |
| B->Y transition fall, ps | 177.0 | 124.1 | 295.6 | 201.0 |
| B->Y internal energy rise, fJ | 48.74 | 34.44 | 39.76 | 27.52 |
| B->Y internal energy fall, fJ | -4.58 | 6.40 | -3.10 | 6.42 |

## Notes

Run: `uvkeep build --commit-views` (the command `make views` runs) on 2026-12-17.

- The kit's sky130_fd_sc_hd__maj3_1 is drawn with pfet_01v8_hvt (high threshold); C2_1 uses the template's nfet_01v8, pfet_01v8 (values table, template.devices), whose off current is higher: most of the leakage difference below comes from that.
- Leakage at tt_025C_1v80: the kit's Liberty file gives sky130_fd_sc_hd__maj3_1 0.00209 nW, 0.333 times the 0.006283 nW its own layout leaks on uvkeep's bench (extracted here, today's models). The same-bench figure is the one to compare with C2_1's 0.5759 nW (91.7 times the kit cell's).
- Leakage at ss_100C_1v60: the kit's Liberty file gives sky130_fd_sc_hd__maj3_1 3.674 nW, 358 times the 0.01028 nW its own layout leaks on uvkeep's bench (extracted here, today's models). The same-bench figure is the one to compare with C2_1's 3.226 nW (314 times the kit cell's).
- Internal energy on the output's falling edge is negative: the Liberty files split energy as the kit's own do. The rising-edge figure is the energy drawn from VPWR less the C*V^2/2 left stored in the load; the falling-edge figure loses that C*V^2/2, which was drawn on the rise and is dumped to VGND now. So a rise and a fall sum to the cell's internal energy alone, and STA adds the load's C*V^2/2 per transition itself.
