* two-stage buffer with fingers in both orientations
.SUBCKT flint12t__buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.640 l=0.150
XMN1_0 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XMN1_1 VGND mid X VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XMP1_0 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150
XMP1_1 VPWR mid X VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150
.ENDS flint12t__buf_2
