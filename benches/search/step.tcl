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

# pair closest above the step limit
lassign [search::choose_pair $currents] lower upper ratio
search::say "pair $lower and $upper, ratio [format %.3f $ratio]"

# The search probes the lower neighbour first, so a start at the upper end decides exactly this pair. A start at
# the lower end would decide a farther pair, and is left out to keep CI within its time.
set ideal [search::ideal_sequence $upper $currents 3]
lassign [search::judge $ideal $ideal $currents] ok count why
if {$count == 0} {
    search::say "from_upper: $why"
    puts "pair_ratio = [format %.4f $ratio]"
    puts "decisions_judged = 0"
    puts "correct = 0"
    exit 0
}

# start from the worst state an earlier search can leave: the hold capacitor of the worse of start and probe at
# the top of the sense window, the other at the bottom
set holds [search::worst_holds [lindex $ideal 0] [lindex $ideal 1] $currents]
search::say "from_upper: hold capacitors start at $holds"
set dir [file join $env(SIGNOFF_DIR) from_upper]
file mkdir $dir
search::write_file [file join $dir run.sp] [search::whole_deck $upper $prf_dbm [llength $ideal] $trim_code $holds]
set jobs [dict create from_upper $dir]
set logs [search::run_all $jobs [dict keys $jobs]]

# the decision on the pair
set actual [search::whole_sequence [dict get $logs from_upper] [llength $ideal] $vdd]
lassign [search::judge $actual $ideal $currents] correct judged why
search::say "from_upper: whole circuit $actual, ideal $ideal: $why"

puts "pair_ratio = [format %.4f $ratio]"
puts "decisions_judged = $judged"
puts "correct = $correct"
