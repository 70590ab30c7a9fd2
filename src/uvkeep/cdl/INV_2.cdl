* INV_2: inverter, drive 2 (uvkeep library specification, section 3.1).
* Written as source. Pin order: A Y VPWR VGND. Two fingers of each device.
.SUBCKT INV_2 A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
.ENDS INV_2
