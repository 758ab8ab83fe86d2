# Flat device extraction of one finished cell
gds read $::env(ICOR_GDS)
load $::env(ICOR_CELL)

# Skip parasitics, only the devices and their nodes are read back.
extract no all
extract all
quit -noprompt
