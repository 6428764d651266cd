# Layout of pulsegen_nor, the two-input NOR that forms the impulse (writes build/gds/pulsegen_nor.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_nor
    set ports {a b c vdd vss}
    set roles {pa pb na nb}
    set sz [pg::read_sizing [file join $pg::root sizing pulsegen.json] $cell $roles]

    # role -> nets g d s and the polarity the topology wants
    set nets {
        pb {b m vdd p}
        pa {a c m p}
        na {a c vss n}
        nb {b c vss n}
    }
    set items {}
    foreach role {na nb pb pa} {
        lassign [dict get $nets $role] g d s want
        set e [dict get $sz $role]
        if {[pg::polarity [dict get $e model]] ne $want} {
            pg::fail "$cell device '$role' must be a ${want}fet, sizing says [dict get $e model]"
        }
        lappend items [dict create name $role model [dict get $e model] \
            w [dict get $e w] l [dict get $e l] count [dict get $e count] \
            g $g d $d s $s]
    }

    # c is labelled on the p row's channel, whose track ends at the cell's
    # edge where the top cell takes it to the driver
    pg::build $cell $items $ports {c}
} err]} {
    puts stderr "ERROR: pulsegen_nor layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
