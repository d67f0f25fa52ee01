* test case for tests/drivers.test: an inverter with an enable pin, which no driver may have
.subckt flint12t__inv_1 A TE_B VGND VNB VPB VPWR Y
R0 A Y 1k
.ends flint12t__inv_1
