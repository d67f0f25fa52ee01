* inverter whose pull-up is a standard-threshold pfet
.SUBCKT flint12t__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
.ENDS flint12t__inv_1
