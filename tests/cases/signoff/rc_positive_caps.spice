* R+C netlist of a leaf cell, every capacitor positive (the smallest Magic writes: 0)
.subckt cellx A Y VPWR VGND VPB VNB
R0 A A.n0 242.2
C0 A VNB 0.37446f
C1 A.n0 VNB 0
C2 A Y 1e-3f
.ends
