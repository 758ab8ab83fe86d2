# LEF abstract of one finished cell
set gds $::env(ICOR_GDS)
set cell $::env(ICOR_CELL)

gds read $gds
load $cell
select top cell

# port classes and uses from the schematic
foreach entry $::env(ICOR_PORTS) {
    lassign [split $entry :] name class use
    set found 0
    set index [port first]
    while {$index != -1} {
        if {[port $index name] eq $name} {
            set found $index
        }
        set index [port $index next]
    }
    if {$found == 0} {
        puts stderr "abstract: no port $name in $cell"
        exit 1
    }
    port $found class $class
    port $found use $use
}

# number the ports as the schematic orders them, clear of the old numbers first
set order 1
foreach entry $::env(ICOR_PORTS) {
    set name [lindex [split $entry :] 0]
    set index [port first]
    while {$index != -1} {
        if {[port $index name] eq $name} {
            port $index index [expr {1000 + $order}]
            break
        }
        set index [port $index next]
    }
    incr order
}
set order 1
foreach entry $::env(ICOR_PORTS) {
    set name [lindex [split $entry :] 0]
    set index [port first]
    while {$index != -1} {
        if {[port $index name] eq $name} {
            port $index index $order
            break
        }
        set index [port $index next]
    }
    incr order
}

property LEFsite $::env(ICOR_SITE)
property LEFclass CORE
property LEFsymmetry "X Y"
lef write $::env(ICOR_LEF)
quit -noprompt
