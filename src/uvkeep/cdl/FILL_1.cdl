* FILL_1: filler of one site (uvkeep library specification, section 3.1).
* Written as source. Pin order: VPWR VGND. No devices.
.SUBCKT FILL_1 VPWR VGND
.ENDS FILL_1
