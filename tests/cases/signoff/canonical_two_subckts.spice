* A netlist we wrote in the form of Magic's hierarchical extractions (tests/signoff/test_canonical.py):
* two .subckt blocks, '+' continuation lines on a .subckt line and on element cards, a comment
* inside a body, devices with positional and named parameters, parallel twins of one capacitor,
* and two split nodes of Y (Y.n0, Y.n1) that only their numbers tell apart (two like paths in
* parallel: colour refinement leaves them one colour, the canonicalizer takes one apart).

.subckt cella A Y VPWR VGND
+ VPB VNB
X0 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8 ad=0.27 pd=2.4 as=0.27
+ ps=2.4 w=0.9 l=0.15
X1 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.8 as=0.18 ps=1.8 w=0.6 l=0.15
R0 VGND VGND.t0 194.894
R1 Y Y.t1 500.296
R2 Y.t0 Y 151.793
R3 A.n0 A.t0 503.423
R4 A A.n0 0.206498k
* a comment inside a body
C0 A Y 0.08129f
C1 VPB VPWR 0.06536f
C2 VNB A 0.26368f
C3 Y VNB 0.29423f
C4 VNB Y 0.29423f
C5 VGND VNB 0
R5 Y Y.n0 10
R6 Y Y.n1 10
R7 Y.n0 Y.t0 20
R8 Y.n1 Y.t0 20
C6 Y.n0 VNB 0.01f
C7 Y.n1 VNB 0.01f
.ends

.subckt topb IN OUT VPWR VGND
Xa_0 IN mid VPWR VGND VPWR VGND cella
Xa_1 mid OUT VPWR VGND
+ VPWR VGND cella
C0 mid VGND 1.5f
C1 IN mid 0.0021f
.ends
