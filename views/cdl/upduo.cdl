* Upduo schematics, written by hand (not derived from the layout).
* Subckt port order: inputs, outputs, then VPWR VGND VPB VNB (supplies, then bodies).
* Devices are the kit's: sky130_fd_pr__nfet_01v8 / sky130_fd_pr__pfet_01v8, L = 0.15 um; w, l in um.

* upd_inv_1: unit inverter. Wn = 0.60 um, Wp = 0.90 um (P/N = 1.5, near the square root of the
* n/p mobility ratio, which minimises the average of rise and fall delay for a given input load).
.SUBCKT upd_inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS upd_inv_1

* upd_tap_1: n-tap to VPWR and p-tap to VGND; no devices (the bodies are the rails).
.SUBCKT upd_tap_1 VPWR VGND
*.PININFO VPWR:P VGND:G
.ENDS upd_tap_1
