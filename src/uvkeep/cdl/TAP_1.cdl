* TAP_1: well tap (uvkeep library specification, sections 2.1 and 3.1).
* Written as source. Pin order: VPWR VGND. No devices: the nwell tie to VPWR and the
* substrate tie to VGND are connections, not devices.
.SUBCKT TAP_1 VPWR VGND
.ENDS TAP_1
