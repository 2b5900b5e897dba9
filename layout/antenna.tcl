# A Tcl error would not stop Magic, which would then exit with status 0, so every step is caught
# and ends the run with status 1.
if {[catch {
    # READ
    source [file join [file dirname [info script]] antenna_load.tcl]
    puts "antenna-unit [cif scale out]"

    # EXTRACT AND CHECK
    # The debug option is what makes Magic print each violation, on stderr.
    extract do local
    extract no all
    extract all
    antennacheck debug
    antennacheck
} message]} {
    puts stderr "antenna.tcl: $message"
    exit 1
}
quit -noprompt
