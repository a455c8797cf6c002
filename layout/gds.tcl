load ota_core
gds write ota_core
quit -noprompt
