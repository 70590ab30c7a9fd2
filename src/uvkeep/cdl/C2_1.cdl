* C2_1: 2-input Muller C-element (uvkeep library specification, section 3.1).
* Written as source. Pin order: A B Y VPWR VGND. zn = !(A.B + Y.(A + B)) in mirror form,
* then Y = !zn. Inner nodes: sn, sp of the A-B stacks; xn, xp of the feedback branches.
.SUBCKT C2_1 A B Y VPWR VGND
XMN0 Y zn VGND VGND sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
XMN1 sn B VGND VGND sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
XMN2 zn A sn VGND sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
XMN3 zn Y xn VGND sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
XMN4 xn A VGND VGND sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
XMN5 VGND B xn VGND sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
XMP0 Y zn VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XMP1 sp B VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XMP2 zn A sp VPWR sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XMP3 zn Y xp VPWR sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XMP4 xp A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XMP5 VPWR B xp VPWR sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
.ENDS C2_1
