* flint12t__tl1_1t1_1, extracted by Magic: sb faces sl and sr alike, rb faces neither
.subckt flint12t__tl1_1t1_1 A CLK Q VGND VNB VPB VPWR
X0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.65 l=0.15
X1 clkd clkn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.15
X2 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 ad=0.16 pd=1.3 as=0.16 ps=1.3 w=1 l=0.15
X3 inl A tail VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.81 as=0.08 ps=0.81 w=0.42 l=0.3
X4 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.81 as=0.08 ps=0.81 w=0.42 l=0.3
X5 sl sr inl VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.34 ps=2.7 w=1 l=0.3
X6 sr sl inr VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.34 ps=2.7 w=1 l=0.3
X7 sb sl VGND VNB sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.4 as=0.29 ps=2.4 w=0.84 l=0.3
X8 rb sr VGND VNB sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.4 as=0.29 ps=2.4 w=0.84 l=0.3
X9 lq rb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.4 as=0.07 ps=0.73 w=0.42 l=0.15
X10 lqb sb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.4 as=0.07 ps=0.73 w=0.42 l=0.15
X11 Q lqb VGND VNB sky130_fd_pr__nfet_01v8
+ ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.65 l=0.15
Cw0 sb sl 4.2e-16
Cw1 sb sr 4.2e-16
.ends flint12t__tl1_1t1_1
