* a leaf with a negative capacitor just past the floor (rc_sane.py FLOOR_FF 0.01 fF)
.subckt cellx A Y VPWR VGND VPB VNB
R0 VGND VGND.t0 22.3
C0 VGND.t0 VNB -0.011f
C1 A VNB 1.5f
.ends
