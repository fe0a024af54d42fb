* dual: from dual.v by flow/block/v2spice.py; cells from dual.cdl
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

.SUBCKT dual a_t[1] a_t[0] a_f[1] a_f[0] b_t b_f x_t x_f y_t VPWR VGND
Xu0 a_t[0] a_f[0] b_t b_f n_t n_f VPWR VGND VPWR VGND upd_wddl_and2_1
Xu1 n_t n_f a_t[1] a_f[1] y_t u1/X_F VPWR VGND VPWR VGND upd_wddl_and2_1
Xu2/x n_t n_f a_t[1] a_f[1] x_t u2/x/X_F VPWR VGND VPWR VGND upd_wddl_and2_1
Xu3 n_f x_f VPWR VGND VPWR VGND upd_inv_1
.ENDS dual
