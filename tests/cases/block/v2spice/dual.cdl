* Test cells for v2spice.py: a two-output (dual-rail) cell with *.PININFO, and a cell without
* *.PININFO (its every pin must be connected).
.SUBCKT upd_wddl_and2_1 A_T A_F B_T B_F X_T X_F VPWR VGND VPB VNB
*.PININFO A_T:I A_F:I B_T:I B_F:I X_T:O X_F:O VPWR:P VGND:G VPB:P VNB:G
.ENDS upd_wddl_and2_1
.SUBCKT upd_inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
.ENDS upd_inv_1
.SUBCKT upd_nopin_1 A Y VPWR VGND VPB VNB
.ENDS upd_nopin_1
