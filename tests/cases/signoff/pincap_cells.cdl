* Case cells of the pin-capacitance gate (tests/signoff/test_pincap.py), written by hand.  Not
* library cells: drawn by tests/signoff/case_cells.cpp on the layout engine, registered in that
* program only (never in upduo-gen), generated into build/run/ by the tests.
* Ports and devices as in views/cdl/upduo.cdl (inputs, outputs, VPWR VGND VPB VNB; the kit's
* nfet_01v8 / pfet_01v8 at L = 0.15 um; w, l in um).

* tst_pincap_inv: a large inverter whose input's wiring is a small part of its devices' load
* (the pin ratio C_extracted / C_schematic clearly below ratio_max 1.25 of spec/pincap.spec), so
* that a stub on its pin can bring the ratio just past or just inside the limit.  Each device is
* drawn as two fingers.
.SUBCKT tst_pincap_inv A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.80 l=0.40 nf=2
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.80 l=0.40 nf=2
.ENDS tst_pincap_inv
