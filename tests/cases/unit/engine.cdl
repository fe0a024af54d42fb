* Schematics for the layout engine's unit tests (tests/unit/test_engine.cpp).  Hand-written like
* views/cdl/upduo.cdl; each case copies the file and changes one line when it needs a bad input.

* an inverter (the contracts of the rows, the router and the pins)
.SUBCKT t_inv A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS t_inv

* a NAND2: the series node m is shared diffusion without a contact
.SUBCKT t_nand2 A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O VPWR:P VGND:G VPB:P VNB:G
XN1 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS t_nand2

* two inverters: their facing drains are different nets (a diffusion break)
.SUBCKT t_two A B Y Z VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O Z:O VPWR:P VGND:G VPB:P VNB:G
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS t_two

* a long gate (a keeper's L), a wide device in fingers, and neighbours of different W
.SUBCKT t_mixed A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O VPWR:P VGND:G VPB:P VNB:G
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.20 l=0.50 nf=2
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.50 nf=2
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS t_mixed

* a dual pair whose false half lacks the mirror of XP1_T (an nfet on a_f between y_f and VGND)
.SUBCKT t_dual_bad A_T A_F X_T X_F VPWR VGND VPB VNB
*.PININFO A_T:I A_F:I X_T:O X_F:O VPWR:P VGND:G VPB:P VNB:G
XN1_T X_T A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1_T X_T A_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XN1_F X_F A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1_F X_F A_F VGND VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS t_dual_bad

* a tap cell: no devices, the bodies are the rails (the taps' edge keep-outs, tests/unit/test_edges.cpp)
.SUBCKT t_tap VPWR VGND
*.PININFO VPWR:P VGND:G
.ENDS t_tap
