* lvs_check device comparison case (hand-written): the "layout" side.  W, L in um (the kit's scale).
.subckt c A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 w=1.2 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
.ends
