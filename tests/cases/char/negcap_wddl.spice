* Hand-written netlist for tests/char/cli.sh: upd_wddl_and2_1's schematic with a negative
* capacitor (the artefact cycle.py must refuse).  Not extracted from any layout.  Its R cards
* make it whole as an R+C netlist (scripts/upduo/spice.py): the negative capacitor is its only fault.
.SUBCKT upd_wddl_and2_1 A_T A_F B_T B_F X_T X_F VPWR VGND VPB VNB
XN1_T nd_t A_T s_t VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2_T s_t B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1_T nd_t A_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XP2_T nd_t B_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XN3_T X_T.t0 nd_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP3_T X_T.t1 nd_t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XP1_F nd_f A_F s_f VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XP2_F s_f B_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XN1_F nd_f A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2_F nd_f B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN3_F X_F nd_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP3_F X_F nd_f VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
R0 X_T X_T.t0 150
R1 X_T X_T.t1 500
C0 nd_t VGND -1f
.ENDS upd_wddl_and2_1
