# Finger merge of an extracted cell
#
# usage: tclsh layout/merge.tcl IN.spice OUT.spice
#
# Magic extracts every finger as a device. Fingers with the same model, size, gate and body
# between the same two nets become one device with m. Magic gives the area and perimeter
# of a shared diffusion to one finger and zero to the others, so the merged device takes
# the sum divided by m, which keeps the node's junction once. A zero stays zero, because
# the kit's model then computes the junction itself, as it does for each such finger.
# The capacitors are sorted by their nets, so that every build gives the same netlist and
# the same rounding in the simulator.
# Every device gets pre_layout=0, because the wiring's fringe and overlap capacitance
# that the kit's model adds to a schematic device is in the extracted netlist.

namespace eval merge {}

# split name=value words into a dictionary with lower-case keys
proc merge::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            error "merge: '$word' is no name=value parameter"
        }
        dict set values [string tolower $key] $value
    }
    return $values
}

# value of a SPICE number with a scale suffix
proc merge::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} [string tolower $text] -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "merge: '$text' is no number"
}

# merge the parallel fingers of one netlist text
proc merge::netlist {text} {
    set output {}
    set groups [dict create]
    set capacitors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]

        # collect the coupling capacitors, whose order Magic changes from run to run
        if {[string match {[Cc]*} [lindex $words 0]] && [llength $words] == 4} {
            lassign $words name a b value
            if {[string compare $a $b] > 0} {
                lassign [list $b $a] a b
            }
            if {![llength $capacitors]} {
                lappend output "@capacitors"
            }
            lappend capacitors [list $a $b $value]
            continue
        }

        set model [lindex $words 5]
        if {![string match {[Xx]*} [lindex $words 0]] || ![string match sg13_*mos $model]} {
            lappend output $line
            continue
        }
        lassign $words name drain gate source body
        set values [parameters [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "merge: $name has no $key"
            }
        }
        if {[dict exists $values m] && [number [dict get $values m]] != 1} {
            error "merge: $name is already multiplied"
        }

        # key the group with the channel nets in a fixed order
        set reversed [expr {[string compare $drain $source] > 0}]
        if {$reversed} {
            lassign [list $source $drain] drain source
            foreach {a b} {ad as pd ps} {
                set swap [dict get $values $a]
                dict set values $a [dict get $values $b]
                dict set values $b $swap
            }
        }
        set key [list $model [dict get $values w] [dict get $values l] $drain $gate $source $body]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend output "@$key"
        }
        dict with groups $key {
            incr count
            foreach quantity {ad as pd ps} {
                set $quantity [expr {[set $quantity] + [number [dict get $values $quantity]]}]
            }
        }
    }

    # write one device a group where its first finger stood
    set merged {}
    set index 0
    foreach line $output {
        if {$line eq "@capacitors"} {
            set count 0
            foreach capacitor [lsort -index 0 [lsort -index 1 [lsort -index 2 $capacitors]]] {
                lassign $capacitor a b value
                lappend merged "C$count $a $b $value"
                incr count
            }
            continue
        }
        if {![string match @* $line]} {
            lappend merged $line
            continue
        }
        set key [string range $line 1 end]
        lassign $key model width length drain gate source body
        set group [dict get $groups $key]
        set count [dict get $group count]
        set device "XM$index $drain $gate $source $body $model w=$width l=$length"
        foreach {quantity unit} {ad p as p pd u ps u} {
            set scale [expr {$unit eq "p" ? 1e12 : 1e6}]
            set value [expr {[dict get $group $quantity] / $count * $scale}]
            append device " $quantity=[format %.6g $value]$unit"
        }
        if {$count > 1} {
            append device " m=$count"
        }
        append device " pre_layout=0"
        lappend merged $device
        incr index
    }
    return [join $merged \n]
}

# run from the command line
if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt } $text]} {
        puts stderr "merge: $source holds no subcircuit"
        exit 1
    }
    set result [merge::netlist $text]
    set channel [open $target w]
    puts -nonewline $channel $result
    close $channel
    set before [regexp -all -line {^[Xx]\S* (\S+ ){4}sg13_\S*mos } $text]
    set after [regexp -all -line {^[Xx]\S* (\S+ ){4}sg13_\S*mos } $result]
    puts "merge: $source has $before MOS fingers, $target $after devices"
}
