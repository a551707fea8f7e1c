# Core cell LVS

# keep the names local to a procedure
# The kit's setup script runs in this interpreter and sets globals such as cell.
proc compare {cell} {
    set build [file normalize build/layout]
    set setup $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

    # drop the dummies
    # A dummy has drain, source and gate on one net, so it never conducts. Netgen
    # would count it as a device, and the schematic has none.
    set input [open $build/${cell}_extracted.spice]
    set output [open $build/${cell}_lvs.spice w]
    set dummies 0
    foreach line [split [read $input] \n] {
        lassign $line name drain gate source body model
        if {[string match X* $name] && [string match sg13_*mos $model]
                && $drain eq $source && $gate eq $source} {
            incr dummies
            continue
        }
        puts $output $line
    }
    close $input
    close $output
    puts "lvs: $cell drops $dummies dummies"

    # compare with the schematic netlist
    set report $build/${cell}_lvs.out
    lvs "$build/${cell}_lvs.spice $cell" "build/netlist/$cell.spice $cell" $setup $report
    set file [open $report]
    set text [read $file]
    close $file
    if {![string match "*Final result: Circuits match uniquely.*" $text]
            || [string match "*Property errors*" $text]} {
        puts "lvs: $cell does not match, see $report"
        return 1
    }
    puts "lvs: $cell matches"
    return 0
}

exit [compare $env(CELL)]
