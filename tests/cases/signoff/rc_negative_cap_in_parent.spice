* A hierarchical R+C netlist of the shape Magic wrote for row_upd_inv_1 (tap | inv | tap) before
* R+C netlists were extracted flat: the device-free taps vanished with their capacitance, and the
* parent kept its correction against it (flow/signoff/README.md, trap 12).  Written by hand: the
* leaf holds only positive capacitors, the parent one negative.  Must be refused.
.subckt upd_inv_1 A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
C0 A VNB 0.35f
C1 Y VNB 0.41f
.ends
.subckt row_upd_inv_1 A Y VPWR VGND
Xupd_inv_1_0 A Y VPWR VGND VPWR VGND upd_inv_1
C2 VPWR VGND -0.42165f
.ends
