* Upduo schematics, written by hand (not derived from the layout).
* Subckt port order: inputs, outputs, then VPWR VGND VPB VNB (supplies, then bodies).  Dual-rail
* cells (docs/conventions.md): A_T A_F B_T B_F [CLK] X_T X_F VPWR VGND VPB VNB.
* The generators read their devices from here (src/engine/schematic.cpp) and never write it.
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

* upd_wddl_and2_1: WDDL AND2, a static dual-rail pair.  True rail X_T = A_T & B_T: NAND2 (nd_t)
* then an inverter; false rail X_F = A_F | B_F: NOR2 (nd_f) then an inverter.  The false rail is
* the true rail's dual (n and p swapped), so the layout draws it as the true rail's mirror.
* Sizing (logical-effort sizing comes later): every nfet 0.60 um and every pfet 0.90 um, as in
* upd_inv_1, so each input rail sees upd_inv_1's gate width (1.50 um) and A_T and A_F load their
* drivers alike; the series stacks (NAND2 n, NOR2 p) then drive half as strongly as the output
* inverters.  Equal widths also let each stack share diffusion with its inverter at one site
* (neighbours of different W sharing diffusion take two, src/engine/rows.hpp).
.SUBCKT upd_wddl_and2_1 A_T A_F B_T B_F X_T X_F VPWR VGND VPB VNB
*.PININFO A_T:I A_F:I B_T:I B_F:I X_T:O X_F:O VPWR:P VGND:G VPB:P VNB:G
XN1_T nd_t A_T s_t VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2_T s_t B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1_T nd_t A_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XP2_T nd_t B_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XN3_T X_T nd_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP3_T X_T nd_t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XP1_F nd_f A_F s_f VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XP2_F s_f B_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XN1_F nd_f A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2_F nd_f B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN3_F X_F nd_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP3_F X_F nd_f VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
.ENDS upd_wddl_and2_1
