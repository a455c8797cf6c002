source [file join [file dirname [file normalize [info script]]] ota_core.tcl]
writeall force
quit -noprompt
