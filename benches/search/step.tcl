# one search step from each end of a pair on transistors

source [file join [file dirname [info script]] search.tcl]

if {![info exists env(SIGNOFF_PRF_DBM)]} {
    error "SIGNOFF_PRF_DBM is not set: the row gives the input power"
}
set prf_dbm $env(SIGNOFF_PRF_DBM)
set trim_code 16
set vdd $env(SIGNOFF_VDD)

# rectifier alone in every configuration
set currents [search::config_currents $prf_dbm]
dict for {cfg current} $currents {
    search::say "configuration $cfg ([lindex $search::stages $cfg] stages): $current uA"
}

# pair closest above the step limit, started from each end
lassign [search::choose_pair $currents] lower upper ratio
search::say "pair $lower and $upper, ratio [format %.3f $ratio]"
set ideal_down [search::ideal_sequence $upper $currents 3]
set ideal_up [search::ideal_sequence $lower $currents 3]
set orders [expr {1 + ($lower == 0)}]

# both runs in parallel, each from the worst state an earlier search can leave: the hold
# capacitor of the worse of start and probe at the top of the sense window, the other at
# the bottom
set jobs [dict create]
foreach {name start ideal} [list from_upper $upper $ideal_down from_lower $lower $ideal_up] {
    # skip a run whose decision the row does not judge
    lassign [search::judge $ideal $ideal $currents] ok count why
    if {$count == 0} {
        search::say "$name: not run, $why"
        continue
    }
    set holds [search::worst_holds [lindex $ideal 0] [lindex $ideal 1] $currents]
    search::say "$name: hold capacitors start at $holds"
    set dir [file join $env(SIGNOFF_DIR) $name]
    file mkdir $dir
    search::write_file [file join $dir run.sp] [search::whole_deck $start $prf_dbm [llength $ideal] $trim_code $holds]
    dict set jobs $name $dir
}
set logs [search::run_all $jobs [dict keys $jobs]]

# every judged decision right, and at least one judged
set correct 1
set judged 0
foreach {name ideal} [list from_upper $ideal_down from_lower $ideal_up] {
    if {![dict exists $logs $name]} {
        continue
    }
    set actual [search::whole_sequence [dict get $logs $name] [llength $ideal] $vdd]
    lassign [search::judge $actual $ideal $currents] ok count why
    search::say "$name: whole circuit $actual, ideal $ideal: $why"
    set correct [expr {$correct && $ok}]
    incr judged $count
}
if {$judged == 0} {
    search::say "no decision was judged"
    set correct 0
}

puts "pair_ratio = [format %.4f $ratio]"
puts "pair_orders = $orders"
puts "decisions_judged = $judged"
puts "correct = $correct"
