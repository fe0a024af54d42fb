* Hand-written netlist for tests/char/cli.sh: an inverter with a negative capacitor (the
* artefact fo4.py must refuse).  Not extracted from any layout.
.subckt upd_inv_1 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
C0 A VNB -1f
.ends
