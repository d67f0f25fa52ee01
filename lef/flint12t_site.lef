# written by tclsh gen/lef.tcl site from template/flint12t.tcl
VERSION 5.7 ;
SITE flint12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END flint12t
END LIBRARY
