* The p-device one grid step (0.005 um) longer.
.SUBCKT c A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.9 l=0.155
.ENDS c
