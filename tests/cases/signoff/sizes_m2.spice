* The n-device as m=2 of half the width: netgen would merge them; the count differs.
.SUBCKT c A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
.ENDS c
