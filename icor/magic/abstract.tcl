# LEF abstract of one finished cell
set gds $::env(ICOR_GDS)
set cell $::env(ICOR_CELL)

gds read $gds
load $cell
select top cell

proc port_named {name} {
    set index [port first]
    while {$index != -1} {
        if {[port $index name] eq $name} {
            return $index
        }
        set index [port $index next]
    }
    puts stderr "abstract: no port $name in [cellname list self]"
    exit 1
}

# port classes and uses from the schematic
foreach entry $::env(ICOR_PORTS) {
    lassign [split $entry :] name class use
    set index [port_named $name]
    port $index class $class
    port $index use $use
}

# number the ports as the schematic orders them, clear of the old numbers first
foreach offset {1000 0} {
    set order 1
    foreach entry $::env(ICOR_PORTS) {
        port [port_named [lindex [split $entry :] 0]] index [expr {$offset + $order}]
        incr order
    }
}

property LEFsite $::env(ICOR_SITE)
property LEFclass CORE
property LEFsymmetry "X Y"
lef write $::env(ICOR_LEF)
quit -noprompt
