* test case for tests/tl.test: a threshold cell whose reference gate is on VGND, so it has no reference leg
.subckt flint12t__tl3_111t2_1 A B C CLK Q VGND VNB VPB VPWR
X0 inl A tail VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X1 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X3 inl VPWR inr VNB sky130_fd_pr__nfet_01v8 w=0.84 l=4
X4 tail CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends flint12t__tl3_111t2_1
