if {[catch {load ota_core; gds write ota_core}]} {
    puts stderr "gds error: $::errorInfo"
    exit 1
}
quit -noprompt
