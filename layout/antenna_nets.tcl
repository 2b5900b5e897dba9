if {[catch {
    source [file join [file dirname [info script]] antenna_load.tcl]

    # NET OF EACH REPORTED GATE
    # The box grows by one unit past the channel, so that it takes in the poly of the gate's ends.
    set index 0
    foreach {x1 y1 x2 y2} $env(ANTENNA_GATES) {
        box values [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
        select clear
        select area poly
        puts "antenna-net $index [getnode]"
        incr index
    }
} message]} {
    puts stderr "antenna_nets.tcl: $message"
    exit 1
}
quit -noprompt
