* tl5_22111t4_1 at the first sizing study's sizes, as gen/cdl.tcl wrote it on commit 49eccf3
.SUBCKT flint12t__tl5_22111t4_1 A B C CLK D E Q VGND VNB VPB VPWR
*.PININFO A:I B:I C:I CLK:I D:I E:I Q:O VGND:B VNB:B VPB:B VPWR:B
XMNCK0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XMPCK0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150
XMNCK1_0 clkd clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.500 l=0.150
XMNCK1_1 clkd clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.500 l=0.150
XMNCK1_2 clkd clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.500 l=0.150
XMPCK1_0 clkd clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150
XMPCK1_1 clkd clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150
XMPCK1_2 clkd clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150
XMLA_0 inl A tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLA_1 inl A tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLA_2 inl A tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLA_3 inl A tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLB_0 inl B tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLB_1 inl B tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLB_2 inl B tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLB_3 inl B tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLC_0 inl C tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLC_1 inl C tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLD_0 inl D tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLD_1 inl D tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLE_0 inl E tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMLE_1 inl E tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMREF_0 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMREF_1 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMREF_2 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMREF_3 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMREF_4 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMREF_5 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMREF_6 inr VPWR tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMDUM_0 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMDUM_1 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMDUM_2 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMDUM_3 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMDUM_4 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMDUM_5 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMDUM_6 inr VGND tail VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XMFOOT_0 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_1 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_2 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_3 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_4 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_5 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_6 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_7 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_8 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_9 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_10 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMFOOT_11 tail clkd VGND VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMBRIDGE inl VPWR inr VNB sky130_fd_pr__nfet_01v8 w=0.840 l=4.000
XMPAIRL_0 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMPAIRL_1 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMPAIRL_2 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMPAIRL_3 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMPAIRR_0 sr sl inr VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMPAIRR_1 sr sl inr VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMPAIRR_2 sr sl inr VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMPAIRR_3 sr sl inr VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300
XMLOADL sl sr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMLOADR sr sl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMPRESL sl clkd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMPRESR sr clkd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMPREINL inl clkd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMPREINR inr clkd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMSNSB sb sl VGND VNB sky130_fd_pr__nfet_01v8 w=0.840 l=0.300
XMSPSB sb sl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMSNRB rb sr VGND VNB sky130_fd_pr__nfet_01v8 w=0.840 l=0.300
XMSPRB rb sr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.300
XMLNLQA lq rb VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMLNLQB lq lqb VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMLPLQA plq rb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XMLPLQB lq lqb plq VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XMLNLQBA lqb sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMLNLQBB lqb lq VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMLPLQBA plqb sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XMLPLQBB lqb lq plqb VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XMNO Q lqb VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XMPO Q lqb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150
.ENDS flint12t__tl5_22111t4_1
