# whole search at typical with progress

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set folder build/signoff/didymorect.sim.search_whole/spec/search_whole/typical
set log [file join $folder whole run.log]

# start the bench through signoff
puts "demo: signoff sim signoff/didymorect.toml search_whole --corner typical"
set channel [open "|signoff sim signoff/didymorect.toml search_whole --corner typical 2>@1" r]
fconfigure $channel -blocking 0
set output ""
set start [clock seconds]

# report the simulated time of the whole-circuit run every half minute
proc progress {} {
    global log start
    set simulated "not started"
    if {[file exists $log]} {
        set f [open $log r]
        seek $f [expr {max(0, [file size $log] - 400)}]
        set tail [read $f]
        close $f
        set times [regexp -all -inline {Reference value :\s+(\S+)} $tail]
        if {[llength $times]} {
            set simulated "[format %.2f [expr {[lindex $times end] * 1e6}]] us of 64 us"
        }
    }
    puts "demo: [expr {[clock seconds] - $start}] s, whole circuit at $simulated"
    flush stdout
}

while {![eof $channel]} {
    append output [read $channel]
    after 30000
    progress
}
append output [read $channel]
fconfigure $channel -blocking 1
set status [catch {close $channel} message]
puts $output

# configuration in each period, transistors against the ideal search
set command_log [file join $folder command.log]
if {[file exists $command_log]} {
    set f [open $command_log r]
    foreach line [split [read $f] "\n"] {
        if {[string match "search: *" $line]} {
            puts $line
        }
    }
    close $f
}
exit $status
