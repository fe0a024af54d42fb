* W written in metres (0.9u): in the kit's um scale that is 0.0009 nm, which is refused.
.SUBCKT c A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.9u l=0.15
.ENDS c
