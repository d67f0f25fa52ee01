* test case for tests/drivers.test: the driver cells without the clock buffer
.subckt flint12t__inv_1 A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends flint12t__inv_1
.subckt flint12t__buf_2 A VGND VNB VPB VPWR X
R0 A X 1k
.ends flint12t__buf_2
.subckt flint12t__tl3_211t3_1 A B C CLK Q VGND VNB VPB VPWR
R0 A Q 1k
.ends flint12t__tl3_211t3_1
