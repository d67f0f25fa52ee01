* written by tclsh gen/cdl.tcl from specs/flint12t.cells
.SUBCKT flint12t__tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
* no devices
.ENDS flint12t__tap_1
