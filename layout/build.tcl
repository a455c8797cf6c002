# catch the script's error and exit 1 with it, because magic exits 0 when a sourced
# script stops on an error
if {[catch {source [file join [file dirname [file normalize [info script]]] ota_core.tcl]}]} {
    puts stderr "layout error: $::errorInfo"
    exit 1
}
writeall force
quit -noprompt
