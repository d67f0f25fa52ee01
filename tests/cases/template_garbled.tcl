# flint12t row template, garbled for a test
namespace eval flint12t {
    variable row [dict create height_um
