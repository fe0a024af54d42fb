* Same devices as sizes_layout.spice, written with SPICE suffixes, an exponent and a '+' line.
.SUBCKT c A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=1200m
+ L=150e-3
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.90 l=0.1500
.ENDS c
