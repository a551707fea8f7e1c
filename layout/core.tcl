# Core layout

set build [file normalize build/layout]
file mkdir $build
cd $build

# name the diffusion, contact, tap and tap contact layers of each kind
set layers {
    nmos   {ndiff ndc psd psc}
    pmos   {pdiff pdc nsd nsc}
    hvnmos {hvndiff hvndc hvpsd hvpsc}
    hvpmos {hvpdiff hvpdc hvnsd hvnsc}
}

set dry 0
set base 0
set dir 1
set pins {}

# paint a box in row coordinates
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    set y1 [expr {$::base + $::dir * $y1}]
    set y2 [expr {$::base + $::dir * $y2}]
    box values [format %.3fum $x1] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum $x2] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# connect a terminal up to the channel layer of its row
proc terminal {x y net} {
    square via1 $x $y 0.1
    if {$::dir < 0} {
        rect m2 [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
        square via2 $x $y 0.1
        rect m3 [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
        square via3 $x $y 0.1
    }
    lappend ::pins [list $x [expr {$::base + $::dir * $y}] $net $::dir]
}

proc contact {kind x width net} {
    lassign [dict get $::layers $kind] diffusion cut
    set middle [expr {$width / 2.0}]
    if {$width >= 0.3} {
        set y1 0.07
        set y2 [expr {$width - 0.07}]
    } else {
        square $diffusion $x $middle 0.15
        set y1 [expr {$middle - 0.08}]
        set y2 [expr {$middle + 0.08}]
    }
    rect $cut [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect m1 [expr {$x - 0.11}] [expr {min($y1 - 0.05, $middle - 0.21)}] \
        [expr {$x + 0.11}] [expr {max($y2 + 0.05, $middle + 0.21)}]
    terminal $x $middle $net
}

# draw a gate with its contact in the line on the channel side
proc gate {x length top net} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] -0.18 [expr {$x + $half}] [expr {$top + 0.45}]
    rect poly [expr {$x - 0.15}] [expr {$top + 0.15}] [expr {$x + 0.15}] [expr {$top + 0.45}]
    rect pc [expr {$x - 0.08}] [expr {$top + 0.22}] [expr {$x + 0.08}] [expr {$top + 0.38}]
    rect m1 [expr {$x - 0.15}] [expr {$top + 0.13}] [expr {$x + 0.15}] [expr {$top + 0.47}]
    terminal $x [expr {$top + 0.3}] $net
}

# draw one diffusion strip, its nets alternating between diffusion and gate
proc strip {kind x width length nets top} {
    set diffusion [lindex [dict get $::layers $kind] 0]
    set step [expr {max(0.5, 0.23 + $length / 2.0)}]
    set right [expr {$x + ([llength $nets] - 1) * $step}]
    rect $diffusion [expr {$x - 0.15}] 0 [expr {$right + 0.15}] $width
    foreach net $nets {
        if {[incr index] % 2} {
            contact $kind $x $width $net
        } else {
            gate $x $length $top $net
        }
        set x [expr {$x + $step}]
    }
    return $right
}

# place groups of devices in a row, each group with its own tap line and well
proc row {groups} {
    set top 0.3
    foreach group $groups {
        foreach device [lrange $group 2 end] {
            set top [expr {max($top, [lindex $device 1])}]
        }
    }
    set x 0.0
    foreach group $groups {
        lassign $group kind body
        lassign [dict get $::layers $kind] diffusion cut tap tapcut
        set start $x
        set x [expr {$x + 0.75}]
        foreach device [lrange $group 2 end] {
            lassign $device name width length
            set x [expr {[strip $kind $x $width $length [lrange $device 3 end] $top] + 0.8}]
        }
        set right [expr {$x - 0.65}]

        rect $tap [expr {$start - 0.3}] -0.9 [expr {$right + 0.3}] -0.6
        rect $tapcut [expr {$start - 0.23}] -0.83 [expr {$right + 0.23}] -0.67
        rect m1 [expr {$start - 0.28}] -0.88 [expr {$right + 0.28}] -0.62
        terminal $start -0.75 $body
        if {[string match *pmos $kind]} {
            rect nwell [expr {$start - 1.0}] -1.6 [expr {$right + 1.0}] [expr {$top + 0.75}]
        }
        set x [expr {$right + 4.0}]
    }
    set ::right [expr {$x - 4.0}]
    return [expr {$top + 0.7}]
}

# list a common-centroid pair, ABBA in finger pairs with a dummy at each end
proc centroid {source gate_a drain_a gate_b drain_b dummy} {
    set a [list $gate_a $drain_a $gate_a $source]
    set b [list $gate_b $drain_b $gate_b $source]
    return [list $source $dummy $source {*}$a {*}$b {*}$b {*}$a $dummy $source]
}

# list the trim units on one diffusion, 2^i fingers for bit i
proc units {node gates} {
    set nets [list $node]
    set count 1
    foreach gate $gates {
        for {set finger 0} {$finger < $count} {incr finger} {
            lappend nets $gate $node
        }
        set count [expr {2 * $count}]
    }
    return $nets
}

# paint and connect at a height above the PMOS row edge
proc above {layer x1 h1 x2 h2} {
    rect $layer $x1 [expr {$::edge - $h1}] $x2 [expr {$::edge - $h2}]
}

proc terminal_above {x h net} {
    lappend ::pins [list $x [expr {$::base + $::dir * ($::edge - $h)}] $net -1]
}

# place MIM units right of the PMOS row, one bottom plate per group
# Each unit brings its top plate down on TopMetal1 to an island below the plate,
# because Via4 must keep 0.81 um from the MIM and TopMetal1 must not cross another unit.
# The top plate is contacted only under that 1.64 um strap. TopMetal1 over the whole
# unit coupled neighbouring units by about 1 fF per edge, which is ha to hb.
proc capacitors {plates} {
    set x [expr {$::right + 3.0}]
    foreach plate $plates {
        lassign $plate bottom size tops
        set left $x
        above m5 [expr {$x + 0.2}] 0.2 [expr {$x + 0.8}] 1.9
        above via4 [expr {$x + 0.4}] 0.6 [expr {$x + 0.6}] 0.8
        terminal_above [expr {$x + 0.5}] 0.7 $bottom
        set x [expr {$x + 0.6}]
        foreach top $tops {
            set middle [expr {$x + $size / 2.0}]
            above mimcap $x 2.4 [expr {$x + $size}] [expr {2.4 + $size}]
            above mimcc [expr {$middle - 0.82}] 2.6 [expr {$middle + 0.82}] [expr {2.2 + $size}]
            above m6 [expr {$middle - 0.82}] 0.0 [expr {$middle + 0.82}] 3.1
            above m5 [expr {$middle - 0.82}] 0.2 [expr {$middle + 0.82}] 1.2
            above via5 [expr {$middle - 0.31}] 0.39 [expr {$middle + 0.31}] 1.01
            above via4 [expr {$middle - 0.1}] 0.6 [expr {$middle + 0.1}] 0.8
            terminal_above $middle 0.7 $top
            set x [expr {$x + $size + 1.5}]
        }
        above m5 $left 1.8 [expr {$x - 0.9}] [expr {3.0 + $size}]
        set x [expr {$x + 1.5}]
    }
}

# assign the channel tracks in groups from the bottom up
# A group * packs every net that no other group names, left edge first. Any other
# group gets one track per entry, all as long as the group's longest span, so that
# the nets of a pair carry equal wiring. An entry =net is a shield track on that
# net, and a group of shields alone spans the groups on both sides of it. An entry
# a|b puts two nets whose spans lie apart on one track, each over its own span.
proc channel {order} {
    set xs {}
    foreach pin $::pins {
        dict lappend xs [lindex $pin 2] [lindex $pin 0]
    }
    set spans {}
    dict for {net list} $xs {
        dict set spans $net [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }
    set named [split [join [lsearch -all -inline -not [concat {*}$order] {[=*]*}] |] |]
    set ::tracks {}
    set ::shields {}
    set count 0
    set position -1
    foreach group $order {
        incr position
        if {$group eq "*"} {
            set ends {}
            set rest [lsort -real -index 1 [lmap {net span} $spans {
                if {$net in $named} continue
                list $net {*}$span
            }]]
            foreach span $rest {
                lassign $span net low high
                set index 0
                while {$index < [llength $ends] && [lindex $ends $index] + 1.0 > $low} {
                    incr index
                }
                if {$index == [llength $ends]} {
                    lappend ends $high
                } else {
                    lset ends $index $high
                }
                dict set ::tracks $net [list [expr {$count + $index}] $low $high]
            }
            incr count [llength $ends]
            continue
        }
        set lows {}
        set highs {}
        set nets [lsearch -all -inline -not $group =*]
        if {$nets eq {}} {
            set nets [lsearch -all -inline -not [concat \
                [lindex $order $position-1] [lindex $order $position+1]] {[=*]*}]
        }
        set nets [split [join $nets |] |]
        foreach net $nets {
            lappend lows [lindex [dict get $spans $net] 0]
            lappend highs [lindex [dict get $spans $net] 1]
        }
        set low [tcl::mathfunc::min {*}$lows]
        set high [tcl::mathfunc::max {*}$highs]
        foreach entry $group {
            if {[string match =* $entry]} {
                lappend ::shields [list [string range $entry 1 end] $count \
                    [expr {$low - 0.5}] [expr {$high + 0.5}]]
            } elseif {[string match *|* $entry]} {
                foreach net [split $entry |] {
                    dict set ::tracks $net [list $count {*}[dict get $spans $net]]
                }
            } else {
                dict set ::tracks $entry [list $count $low $high]
            }
            incr count
        }
    }
    return $count
}

# draw the stubs, vias and tracks, and label every track
# Inner nets carry their schematic names too, so that benches probe them by name.
proc wires {bottom ports} {
    set ::base 0
    set ::dir 1

    # tie each shield to the nearest terminal of its net under it
    set ties {}
    foreach shield $::shields {
        lassign $shield net index low high
        set y [expr {$bottom + 0.5 * $index}]
        set best {}
        set distance 1e9
        foreach pin $::pins {
            lassign $pin x height name
            if {$name eq $net && $x > $low + 0.2 && $x < $high - 0.2
                    && abs($height - $y) < $distance} {
                set best $pin
                set distance [expr {abs($height - $y)}]
            }
        }
        if {$best eq {}} {
            error "no $net terminal under the shield on track $index"
        }
        dict lappend ties $best $y
        rect m3 [expr {$low - 0.35}] [expr {$y - 0.11}] [expr {$high + 0.35}] [expr {$y + 0.11}]
    }

    # run each stub to its track and through its shields
    foreach pin $::pins {
        lassign $pin x y net side
        set levels [list [expr {$bottom + 0.5 * [lindex [dict get $::tracks $net] 0]}]]
        if {[dict exists $ties $pin]} {
            lappend levels {*}[dict get $ties $pin]
        }
        if {$side > 0} {
            set track [tcl::mathfunc::max {*}$levels]
            rect m2 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$track + 0.15}]
            foreach level $levels {
                square via2 $x $level 0.1
            }
        } else {
            set track [tcl::mathfunc::min {*}$levels]
            rect m4 [expr {$x - 0.11}] [expr {$track - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
            foreach level $levels {
                square via3 $x $level 0.1
            }
        }
    }

    dict for {net track} $::tracks {
        lassign $track index low high
        set y [expr {$bottom + 0.5 * $index}]
        rect m3 [expr {$low - 0.35}] [expr {$y - 0.11}] [expr {$high + 0.35}] [expr {$y + 0.11}]
        label $net c m3
        if {[lsearch $ports $net] >= 0} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# draw, check, write and extract one cell
proc cell {name ports nmos pmos {plates {}} {order *}} {
    puts "layout: drawing $name"
    file delete $name.mag
    load $name -silent

    # expand the centroid and unit lists in the device tables
    set nmos [uplevel #0 [list subst $nmos]]
    set pmos [uplevel #0 [list subst $pmos]]

    # size the channel with a dry run
    set ::dry 1
    set ::pins {}
    set ::dir 1
    set nmos_edge [row $nmos]
    set pmos_edge [row $pmos]
    set ::edge $pmos_edge
    capacitors $plates
    set count [channel $order]

    # draw the rows around the channel
    set ::dry 0
    set ::pins {}
    set ::base 0
    set ::dir 1
    row $nmos
    set bottom [expr {$nmos_edge + 0.4}]
    set ::base [expr {$bottom + 0.5 * ($count - 1) + 0.4 + $pmos_edge}]
    set ::dir -1
    row $pmos
    capacitors $plates
    wires $bottom $ports
    puts "layout: $name has [llength $::pins] terminals on $count tracks"

    # check, write and extract
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {reason boxes} [drc listall why] {
        incr errors [llength $boxes]
    }
    puts "layout: $name magic drc errors $errors"
    save $name
    gds write $name
    extract all
    ext2spice lvs
    ext2spice -o ${name}_extracted.spice

    # write the fingers with their capacitance, for layout/merge.tcl
    ext2spice cthresh 0.01
    ext2spice -o ${name}_fingers.spice
    puts "layout: wrote $name.gds, ${name}_extracted.spice and ${name}_fingers.spice"
}

# draw the comparator
# The strobe gates stay together at the left end. Strobe reaches only gates in this
# cell, and a long Metal3 track on it breaks the antenna ratio (Ant.b, 200).
# The latch sits next to its precharge devices to keep outp and outn short. Every
# pair has its own tracks between shields, and inp and inn are ha and hb in the core.
# Keep vdd at the outer ends of M12 and M13 and outn first in M9 and M10. Each fF of
# imbalance on outp or outn, from a neighbour or a longer stub, is about 0.8 mV of offset.
cell comparator {vdd vss inp inn strobe decision intp intn} {
    {nmos vss
        {MNs          0.3  0.13 enable_n strobe vss}
        {M11          0.3  0.13 tail enable_n vss}
        {M5           1    0.5  xp outn outp}
        {M6           1    0.5  outn outp xn}
        {MDn1,MDn2    0.15 0.13 decided outp net1 outn vss}
        {MBpn,MBnn    0.15 0.5  net3 outp vss outn net4}
        {M7,M8        0.3  0.13 intp enable_n vss enable_n intn}
        {MA,MB        1.5  2    xp intp vss intn xn}
        {MSr,MSs      0.3  0.13 latched net3 vss net4 held_n}
        {MQn,MHn      0.15 0.13 latched held_n vss latched held_n}
        {MOn          0.5  0.13 decision held_n vss}
    }
} {
    {pmos vdd
        {MPs          0.5  0.13 enable_n strobe vdd}
        {M12          0.3  0.13 vdd strobe xp}
        {M13          0.3  0.13 xn strobe vdd}
        {M9,M10       0.3  0.13 outn strobe vdd strobe outp}
        {M3,M4        1    0.3  outp outn vdd outp outn}
        {MDp1,MDp2    0.15 0.13 decided outp vdd outn decided}
        {MBpp,MBnp    0.15 0.13 net3 outp vdd outn net4}
        {MT           0.5  1.5  vdd enable_n net2}
        {MT2          0.5  0.13 net2 decided tail}
        {M1,M2        2.5  2    [centroid tail inp intp inn intn tail]}
        {MQp,MHp      0.15 1    latched held_n vdd latched held_n}
        {MOp          1    0.13 decision held_n vdd}
    }
} {} {
    *
    {=vss}
    {xp =vss xn}
    {=vss}
    {intp =vss intn}
    {=vss}
    {outp =vdd outn}
    {=vdd}
    {inp =vss inn}
    {=vss}
}

# draw the trim DAC
cell trim_dac {vdd vss intp intn trim0 trim1 trim2 trim3 trim4} {
    {nmos vss
        {MNi0,MNi1    0.15 0.13 trim_n0 trim0 vss trim1 trim_n1}
        {MNi2,MNi3    0.15 0.13 trim_n2 trim2 vss trim3 trim_n3}
        {MNi4         0.15 0.13 trim_n4 trim4 vss}
        {MUp          0.15 0.16 [units intp {trim0 trim1 trim2 trim3 trim4}]}
        {MCp          2.2  1.8  intp all_high intp}
        {MLh,MLl      0.15 20   all_high vdd vss vdd all_low}
        {MCn          2.2  1.8  intn all_low intn}
        {MUn          0.15 0.16 [units intn {trim_n0 trim_n1 trim_n2 trim_n3 trim_n4}]}
    }
} {
    {pmos vdd
        {MPi0,MPi1    0.15 0.13 trim_n0 trim0 vdd trim1 trim_n1}
        {MPi2,MPi3    0.15 0.13 trim_n2 trim2 vdd trim3 trim_n3}
        {MPi4         0.15 0.13 trim_n4 trim4 vdd}
        {MCh4-MCh0    0.15 0.13 vdd trim_n4 net1 trim_n3 net2 trim_n2 net3 trim_n1 net4 trim_n0 all_high}
        {MCl4-MCl0    0.15 0.13 vdd trim4 net5 trim3 net6 trim2 net7 trim1 net8 trim0 all_low}
    }
} {} {
    {intp|intn =vdd}
    *
}

# draw the sample and hold
# The held nodes run between vss shields below every switching track, so that only
# the stubs of their own switches come near them.
cell sample_hold {vdd vss sense clk phase both ha hb} {
    {nmos vss
        {MSNa         0.3  0.13 select_a phase both}
        {MSDb,MSNb    0.3  0.13 phase phase select_b select_a both}
        {MIa          0.3  0.13 top_a vdd select_a}
        {MIb          0.3  0.13 select_b vdd top_b}
        {MNc          0.5  0.13 clk_n clk vss}
    }
    {hvnmos vss
        {MPa,MPb      0.5  0.45 gate_a clk vss clk gate_b}
        {MSa,MSb      1    0.45 ha gate_a sense gate_b hb}
    }
} {
    {pmos vdd
        {MSPa         0.3  0.13 select_a phase vdd}
        {MPc          1    0.13 clk_n clk vdd}
    }
    {hvpmos top_a
        {MOa          0.5  0.45 gate_a clk top_a}
    }
    {hvpmos top_b
        {MOb          0.5  0.45 top_b clk gate_b}
    }
} {
    {clk_n 5    {top_a}}
    {vss   12.9 {ha hb hb ha hb ha ha hb}}
    {clk_n 5    {top_b}}
} {
    {gate_a gate_b sense}
    {=vss ha =vss hb =vss}
    *
}

quit -noprompt
