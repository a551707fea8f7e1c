# whole search from reset on transistors

source [file join [file dirname [info script]] search.tcl]

set prf_dbm -10
set periods 7
set trim_code 16
set vdd $env(SIGNOFF_VDD)

# rectifier alone in every configuration, and the whole circuit, in parallel
set jobs [dict create]
foreach cfg $search::configurations {
    set dir [file join $env(SIGNOFF_DIR) config$cfg]
    file mkdir $dir
    search::write_file [file join $dir run.sp] [search::config_deck $cfg $prf_dbm]
    dict set jobs config$cfg $dir
}
set dir [file join $env(SIGNOFF_DIR) whole]
file mkdir $dir
search::write_file [file join $dir run.sp] [search::whole_deck sweep $prf_dbm $periods $trim_code]
dict set jobs whole $dir
# The whole circuit is the critical path of a CI run, so it starts at a higher priority than the other runs.
set logs [search::run_all $jobs [lsearch -all -inline [dict keys $jobs] config*] whole]

# currents of each configuration into the store, bypass closed
set currents [dict create]
foreach cfg $search::configurations {
    set figures [search::parse_figures [dict get $logs config$cfg]]
    dict set currents $cfg [search::figure $figures iout_ua]
    search::say "configuration $cfg ([lindex $search::stages $cfg] stages): [dict get $currents $cfg] uA"
}

# chosen configuration against the best one
set actual [search::whole_sequence [dict get $logs whole] $periods $vdd]
set ideal [search::ideal_sequence sweep $currents $periods]
search::say "whole circuit periods: $actual"
search::say "ideal search periods:  $ideal"
set chosen [lindex $actual end]
set best [search::best $currents]
set delivered [expr {100.0 * [dict get $currents $chosen] / [dict get $currents $best]}]

foreach cfg $search::configurations {
    puts "iout_cfg${cfg}_ua = [dict get $currents $cfg]"
}
puts "chosen_cfg = $chosen"
puts "best_cfg = $best"
puts "ideal_cfg = [lindex $ideal end]"
puts "delivered_pct = [format %.2f $delivered]"
