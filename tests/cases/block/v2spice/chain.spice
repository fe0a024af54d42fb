* chain: from chain.v by flow/block/v2spice.py; cells from cells.cdl
* Test cells for v2spice.py (port order as the project's CDL: inputs, outputs, supplies, bodies).
.SUBCKT upd_inv_1 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS upd_inv_1
.SUBCKT upd_nand2_1 A B  Y VPWR VGND VPB VNB
.ENDS upd_nand2_1

.SUBCKT chain a[1] a[0] y en$1 VPWR VGND
Xu0 a[1] n1 VPWR VGND VPWR VGND upd_inv_1
Xu1/x n1 en$1 n[2] VPWR VGND VPWR VGND upd_nand2_1
Xu2 n[2] y VPWR VGND VPWR VGND upd_inv_1
.ENDS chain
