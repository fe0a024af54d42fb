* Hand-written netlist for tests/char/cli.sh: an inverter whose subckt lacks the body ports
* VPB/VNB (they would float in the bench); the characterizer must refuse it.  Its R and C cards
* make it whole as an R+C netlist (scripts/upduo/spice.py): the body ports are all it lacks.
.subckt upd_inv_1 A Y VPWR VGND
XMN0 Y.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 Y.t1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
R0 Y Y.t0 150
R1 Y Y.t1 500
C0 Y VGND 0.3f
.ends
