* C2_1: 2-input Muller C-element, a test case of the project's own: a schematic netlist
* (no layout, no parasitics) to develop the state-holding benches against.
* Majority gate zn = !(A&B | Y&(A|B)) with Y fed back, then an output inverter Y = !zn.
* Pin order: A B Y VPWR VGND.
.SUBCKT C2_1 A B Y VPWR VGND
* pull-down: A-B stack, and Y in series with A||B
XN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 zn B n1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN3 n2 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 n2 B VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 zn Y n2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up: A-B stack, and Y in series with A||B
XP1 p1 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 zn B p1 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP3 p2 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP4 p2 B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP5 zn Y p2 VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* output inverter
XN6 Y zn VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XP6 Y zn VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS C2_1
