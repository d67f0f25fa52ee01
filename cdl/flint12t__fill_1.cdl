* written by tclsh gen/cdl.tcl from specs/flint12t.cells
.SUBCKT flint12t__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
* no devices
.ENDS flint12t__fill_1
