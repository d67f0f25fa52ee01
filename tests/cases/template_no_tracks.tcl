# flint12t row template without tracks, for a test
namespace eval flint12t {
    variable row [dict create height_um 4.08]
    variable tracks {}
    variable supplies {}
}
