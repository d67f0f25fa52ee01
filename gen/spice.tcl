# flint12t ngspice runs

namespace eval spice {}

# Run ngspice in batch on a deck in a folder of its own, one thread, and
# return what it printed, or fail with its last line
# ngspice reads .spiceinit from the folder it starts in, unless signoff
# points it at one of its own.
proc spice::run {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $channel
    }

    # start in the folder, and come back whatever happens
    set log [file normalize [file join $folder ngspice.log]]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > $log 2>@1}]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed in $folder: [lindex [split [string trim $text] \n] end]"
    }
    return $text
}
