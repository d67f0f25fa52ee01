# flint12t view writer

namespace eval view {}

# Write through a temporary file, so a failed run leaves nothing
proc view::write {text output} {
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
}

# Tell whether a string is a plain finite decimal number
proc view::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# Run a text generator as a script: SPECFILE CELL OUTPUT
proc view::main {generator arguments label} {
    lassign $arguments specfile name output
    if {[catch {
        set text [$generator [spec::cell [spec::load $specfile] $name] $specfile]
    } message]} {
        puts stderr $message
        exit 1
    }
    write $text $output
    puts "$label: $output"
}
