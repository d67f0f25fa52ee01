* test case for tests/latch.test: a cut-down threshold cell and an inverter to drive its inputs
.subckt flint12t__tl3_111t2_1 A B C CLK Q VGND VNB VPB VPWR
X0 inl A tail VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.3
X1 tail VPWR inr VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.3
X2 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.3
X3 inl VPWR inr VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=4
X4 tail CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 inl VGND 1e-16
.ends flint12t__tl3_111t2_1
.subckt flint12t__inv_1 A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends flint12t__inv_1
