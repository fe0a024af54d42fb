* R+C netlist of a leaf cell with one negative capacitor (as Magic's extresist can write)
.subckt cellx A Y VPWR VGND VPB VNB
R0 A A.n0 242.2
C0 A VNB -3.62003f
C1 A.n0 VNB 2.56386f
.ends
