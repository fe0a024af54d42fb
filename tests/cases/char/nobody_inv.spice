* Hand-written netlist for tests/char/cli.sh: an inverter whose subckt lacks the body ports
* VPB/VNB (they would float in the bench); the characterizer must refuse it.
.subckt upd_inv_1 A Y VPWR VGND
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ends
