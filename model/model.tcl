#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model.tcl  Model bench: tables, Icarus run, 256-count comparison
#------------------------------------------------------------------------------
# Runs from the project root under signoff, once a corner. Prints figures
# as 'name = value' on stdout and everything else on stderr.

set root    [pwd]
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

#--- comparison run -------------------------------------------------------------
set counts      256
set period_ns   20
set first_ns    600
set release_ns  101
set exposure_ns 561
set levels      9
set windows     4

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc note {message} {
    puts stderr "model: $message"
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

#--- ngspice ----------------------------------------------------------------------
# A run fails on a non-zero exit or on any line that voids its results.
# launch starts ngspice on a deck and finish waits for it, so a long run can
# go on beside the others.
proc launch {name body} {
    global dir runs
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $body
    close $handle
    dict set runs $name [list [open [list | ngspice -b $deck > $log 2>@1] w] [clock seconds]]
}

proc finish {name} {
    global dir runs
    set log [file join $dir $name.log]
    lassign [dict get $runs $name] channel start
    if {[catch {close $channel} result]} {
        fail "$name: ngspice failed ($result), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?n)^\s*(Error|ERROR|Fatal)\M} {(?n)^\s*error:} {Timestep too small}
                     {simulation\(s\) aborted} {no such command} {Unable to open}
                     {(?n)^Undefined parameter}} {
        if {[regexp -- $pattern $text line]} {
            fail "$name: '$line' in $log"
        }
    }
    note "$name: [expr {[clock seconds] - $start}] s"
    return $text
}

proc simulate {name body} {
    launch $name $body
    return [finish $name]
}

# Values that the deck printed as 'name = value'
proc values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# A failed measure leaves the 1e99 that the deck set before it. Samples are
# measured as offsets from the last one, because meas keeps only seven digits.
proc value {found name run} {
    if {![dict exists $found $name]} {
        fail "$run: no value of $name"
    }
    set value [dict get $found $name]
    if {abs($value) > 1e90} {
        fail "$run: measure of $name failed"
    }
    return $value
}

# Node voltages of the operating point that ngspice printed, as .nodeset
# lines for the next run, OUT left out
proc nodesets {text} {
    set lines {}
    set table [lindex [regexp -inline {Initial Transient Solution.*?\n\n.*?\n\n} $text] 0]
    foreach line [split $table \n] {
        if {[llength $line] == 2} {
            lassign $line node voltage
            if {[string is double -strict $voltage] && ![string match *#* $node] && $node ne "xdut.out"} {
                lappend lines ".nodeset v($node)=$voltage"
            }
        }
    }
    return [join $lines \n]
}

#--- pixel and column ---------------------------------------------------------------
proc rig {title} {
    global header netlist root
    return "moscount model $title
.include $header
.include $netlist
.include $root/benches/rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel
"
}

# ngspice loop that prints OUT as out_0 ... out_COUNT, sampled 1 ns before
# each photon of a train that starts at FIRST_NS
proc sampler {count first_ns} {
    global period_ns
    return "let base = v(xdut.out)\[0\]
let n = 0
while n <= $count
  let at_time = ([expr {$first_ns - 1}] + n * $period_ns) * 1n
  let offset = v(xdut.out) - base
  let sample = 1e99
  meas tran sample find offset at=\$&at_time
  let base = base + sample
  set name = out_\$&n
  let \$name = base
  print \$name"
}

# Reset released, exposure open and row selected, all held
proc held_controls {} {
    return "VRST      rst_source  0  {vdd}
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  {vdd}
REXP      exp_source  EXP    1k
VSEL      sel_source  0  {vdd}
RSEL      sel_source  SEL    1k"
}

# The linearity bench's drive: reset released at 101 ns, exposure opened at
# 561 ns and the row selected, each through 1 kohm
proc frame_controls {} {
    return "VRST      rst_source  0  PULSE(0 {vdd} 100n 1n 1n 10u 20u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 560n 1n 1n 10u 20u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  PULSE(0 {vdd} 2n 1n 1n 10u 20u)
RSEL      sel_source  SEL    1k"
}

#--- burst records ------------------------------------------------------------------
# Photons inside the dead time, on the staircase's drive, in two records run
# beside the others. The sequences, 100 ns apart: a pair with the second
# photon in the hold-off, a triple whose third photon lands after the first
# one's dead time but inside the second one's, and the sequences 0, 11.18,
# 30.16, 42.09 ns; 0, 30.16, 42.09 ns; and 0, 11.9, 28.42, 40.14 ns, in the
# first and last of which the last photon's fate depends on the cycles of
# two photons before it. The
# random record: 400 seeded arrivals with exponential gaps from 2 ns up and
# a 20 ns mean, over 256 counts at every corner. OUT is compared 1 ns before
# each photon that follows a gap of 10 ns or more, when the last window has
# closed, and 40 ns after the last photon.
set sequences {{0 5} {0 7 14.5} {0 11.18 30.16 42.09} {0 30.16 42.09} {0 11.9 28.42 40.14}}
set records [dict create]
set photon_list {}
set start $first_ns
foreach sequence $sequences {
    foreach at $sequence {
        lappend photon_list [format %.2f [expr {$start + $at}]]
    }
    set start [expr {$start + 100}]
}
dict set records sequences $photon_list
expr {srand(25)}
set photon_list {}
set at $first_ns
for {set n 0} {$n < 400} {incr n} {
    lappend photon_list [format %.2f $at]
    set at [expr {$at + 2 + 18 * -log(1 - rand())}]
}
dict set records random $photon_list

proc record_samples {photon_list} {
    set samples {}
    set last -1e9
    foreach at $photon_list {
        if {$at - $last >= 10} {
            lappend samples [expr {$at - 1}]
        }
        set last $at
    }
    lappend samples [expr {$last + 40}]
    return $samples
}

# Piecewise-linear trigger of 100 ps pulses at the photon times, in ns
proc trigger {photon_list} {
    set trigger "VTRIG     TRIG  0  PWL(0 0"
    foreach at $photon_list {
        append trigger "\n+   ${at}n 0 [expr {$at + 0.05}]n 1 [expr {$at + 0.25}]n 1 [expr {$at + 0.3}]n 0"
    }
    return "$trigger)"
}

foreach name [dict keys $records] {
    set photon_list [dict get $records $name]
    set samples [record_samples $photon_list]
    set measures {}
    set k 0
    foreach at $samples {
        append measures "let sample = 1e99
meas tran sample find offset at=${at}n
let ${name}_$k = base + sample
print ${name}_$k
"
        incr k
    }
    set body [rig $name]
    append body "
[frame_controls]
[trigger $photon_list]

.tran 20p [expr {([lindex $samples end] + 1) / 1000.0}]u 0 0.25n

.control
set num_threads=1
set numdgt=10
save v(xdut.out)
run
let base = v(xdut.out)\[0\]
let offset = v(xdut.out) - base
$measures.endc
.end
"
    launch $name $body
}

#--- transistor staircase -----------------------------------------------------------
# The frame drive, photons every 20 ns from 600 ns, each count sampled 1 ns
# before the next.
set body [rig staircase]
append body "
[frame_controls]
VTRIG     TRIG  0  PULSE(0 1 ${first_ns}n 50p 50p 0.2n ${period_ns}n $counts)

.tran 20p [expr {($first_ns + $counts * $period_ns + 10) / 1000.0}]u 0 0.25n

.control
set num_threads=1
set numdgt=10
save v(xdut.out)
run
[sampler $counts $first_ns]
  let n = n + 1
end
.endc
.end
"
set staircase_text [simulate staircase $body]
set found [values $staircase_text]
set staircase {}
for {set n 0} {$n <= $counts} {incr n} {
    lappend staircase [value $found out_$n staircase]
}
set out_first [lindex $staircase 0]
set out_last  [lindex $staircase end]
set lsb [expr {($out_first - $out_last) / $counts}]
if {$lsb <= 0} {
    fail "staircase does not fall ($out_first V to $out_last V)"
}

#--- step and dead-time table -------------------------------------------------------
# Each run starts with OUT set by .ic, fires four windows at the comparison
# period and keeps the last three, because the first meets b and VC as the
# operating point left them rather than as a running count does.
# The operating point with OUT held fails at slow_cold from a cold start,
# so the first run starts Newton from the staircase's operating point (the
# pixel in reset, b at OUT's top level) and each later run from the run
# before it.
set photon_ns 40
set table {}
set dead_times {}
set guess [nodesets $staircase_text]
for {set i 0} {$i < $levels} {incr i} {
    set level [expr {$out_first + 1.5 * $lsb - $i * ($out_first - $out_last) / ($levels - 1.0)}]
    set body [rig "steps $i"]
    append body "
[held_controls]
VTRIG     TRIG  0  PULSE(0 1 ${photon_ns}n 50p 50p 0.2n ${period_ns}n $windows)
VLEVEL    vex_level   0  {vex}

$guess
.ic v(xdut.out)=$level
.tran 20p [expr {$photon_ns + $windows * $period_ns}]n 0 0.25n

.control
set num_threads=1
set numdgt=10
save v(xdut.out) v(ANODE) v(vex_level)
run
let level_low = 0.1 * v(vex_level)\[0\]
[sampler $windows $photon_ns]
  if n > 0
    let recharged = 1e99
    let from_time = at_time - [expr {$period_ns - 0.5}]n
    meas tran recharged when v(ANODE)=\$&level_low fall=1 from=\$&from_time
    let dead = (recharged - from_time) * 1e9 - 0.5
    set name = dead_\$&n
    let \$name = dead
    print \$name
  end
  let n = n + 1
end
.endc
.end
"
    set run "steps_$i"
    set text  [simulate $run $body]
    set found [values $text]
    if {abs([value $found out_0 $run] - $level) > 1e-3} {
        fail "$run: the operating point left OUT at [value $found out_0 $run] V, not at $level V"
    }
    set guess [nodesets $text]
    set starts {}
    set steps {}
    for {set k 2} {$k <= $windows} {incr k} {
        set before [value $found out_[expr {$k - 1}] $run]
        set after  [value $found out_$k $run]
        lappend starts $before
        lappend steps [expr {$before - $after}]
        lappend dead_times [value $found dead_$k $run]
    }
    foreach step $steps {
        if {$step < 0.5 * $lsb || $step > 1.5 * $lsb} {
            fail "$run: a window took [format %.3f [expr {$step * 1000}]] mV against a mean step of [format %.3f [expr {$lsb * 1000}]] mV"
        }
    }
    set start [mean $starts]
    set step  [mean $steps]
    lappend table [list $start $step]
    lappend guesses $guess
}

#--- droop table ------------------------------------------------------------------------
# OUT held with no photons at each table level; the first microsecond lets
# the column and b settle after the operating point.
set rows {}
foreach point $table guess $guesses {
    lassign $point level step
    set i [llength $rows]
    set body [rig "droop $i"]
    append body "
[held_controls]
VTRIG     TRIG  0  0

$guess
.ic v(xdut.out)=$level
.tran 1n 4u 0 20n

.control
set num_threads=1
set numdgt=10
save v(xdut.out)
run
let out_start = v(xdut.out)\[0\]
print out_start
let offset = v(xdut.out) - out_start
let out_early = 1e99
let out_late = 1e99
meas tran out_early find offset at=1u
meas tran out_late  find offset at=4u
let rate = (out_late - out_early) / 3u
print rate
.endc
.end
"
    set run "droop_$i"
    set found [values [simulate $run $body]]
    if {abs([value $found out_start $run] - $level) > 1e-3} {
        fail "$run: the operating point left OUT at [value $found out_start $run] V, not at $level V"
    }
    lappend rows [list $level $step [value $found rate $run]]
}

set dead_ns [mean $dead_times]

#--- quench rule ------------------------------------------------------------------------
# Short runs at mid-scale with photons at 40 ns plus the given offsets. Each
# gives the anode's falls below 10% of the excess bias, in ns after 40 ns,
# and OUT's drop over the last photon. A photon counted when OUT fell by over
# half the table step after it. F_A is the fall of photon A alone.
# - restart and count: bisection to 0.02 ns on a second photon at F_A + x
#   finds the earliest x that restarts the quench (the last fall comes over
#   2 ns after F_A) and the earliest that counts.
# - rearm(x): the last fall after photon B at F_A + x, less F_A.
# - chain(x_prev, x): B at F_A + x_prev, photon C at F_B + x; C's cycle
#   ends (F_C - F_B) - rearm(x) later than after a lone B.
# - hold(x_run, h): a photon h before the end F_B of a cycle that started
#   x_run after F_A (A's own cycle, for x_run past the rearm table) moves
#   the fall by this much; the next cycle keeps the timing of the fall
#   without it. Where h reaches back past the cycle's own avalanche, the
#   photon comes 0.5 ns after that avalanche instead, as the grid must be
#   full.
set pair_index [expr {$levels / 2}]
lassign [lindex $table $pair_index] pair_level pair_step
set pair_guess [lindex $guesses $pair_index]
set quench_runs [dict create]

proc quench {offsets} {
    global pair_level pair_step pair_guess quench_runs dir
    set times {}
    foreach offset $offsets {
        lappend times [format %.3f [expr {40 + $offset}]]
    }
    if {[dict exists $quench_runs $times]} {
        return [dict get $quench_runs $times]
    }
    set last [lindex $times end]
    set body [rig "quench $times ns"]
    append body "
[held_controls]
[trigger $times]
VLEVEL    vex_level   0  {vex}

$pair_guess
.ic v(xdut.out)=$pair_level
.tran 20p [expr {$last + 22}]n 0 0.25n

.control
set num_threads=1
set numdgt=10
save v(xdut.out) v(ANODE) v(vex_level)
run
let offset = v(xdut.out) - v(xdut.out)\[0\]
let out_last = 1e99
let out_end = 1e99
meas tran out_last find offset at=${last}n
meas tran out_end  find offset at=[expr {$last + 21.5}]n
let drop_mv = (out_last - out_end) * 1000
print drop_mv
wrdata [file join $dir quench_[dict size $quench_runs].anode] v(ANODE) v(vex_level)
.endc
.end
"
    set run "quench_[dict size $quench_runs]"
    set found [values [simulate $run $body]]
    set falls [falls [file join $dir $run.anode] $run]
    if {![llength $falls]} {
        fail "$run: the anode never fell below 10%"
    }
    set result [list $falls [expr {[value $found drop_mv $run] > 500 * $pair_step}]]
    note "$run: photons at $times ns, falls $falls ns, counted [lindex $result 1]"
    dict set quench_runs $times $result
    return $result
}

# Times in ns after 40 ns at which the anode falls below 10% of the excess
# bias, from the columns 'time anode time vex' that wrdata wrote
proc falls {file run} {
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set falls {}
    set before {}
    foreach line $lines {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]} {
            fail "$run: unreadable line '$line' in $file"
        }
        lassign $line time anode - vex
        set time [expr {$time * 1e9}]
        set level [expr {0.1 * $vex}]
        if {[llength $before] && $time > 40} {
            lassign $before time_before anode_before
            if {$anode_before >= $level && $anode < $level} {
                lappend falls [expr {$time_before - 40 + ($time - $time_before)
                                     * ($anode_before - $level) / ($anode_before - $anode)}]
            }
        }
        set before [list $time $anode]
    }
    return $falls
}

proc last_fall {offsets} {
    return [lindex [lindex [quench $offsets] 0] end]
}

set alone_ns [last_fall {0}]

# Earliest x in LOW to HIGH at which a photon at F_A + x restarts (index 0)
# or counts (index 1), to 0.02 ns; LOW must not and HIGH must
proc property {index x} {
    global alone_ns
    set offsets [list 0 [expr {$alone_ns + $x}]]
    if {$index == 0} {
        return [expr {[last_fall $offsets] > $alone_ns + 2}]
    }
    return [lindex [quench $offsets] 1]
}

proc earliest {index low high} {
    if {[property $index $low] || ![property $index $high]} {
        fail "quench rule: property $index is not bracketed by $low and $high ns"
    }
    while {$high - $low > 0.02} {
        set middle [expr {($low + $high) / 2.0}]
        if {[property $index $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

set restart_ns [expr {-[earliest 0 -1.5 0.3]}]
set count_ns   [earliest 1 -0.3 0.8]
if {$count_ns < -$restart_ns} {
    fail "quench rule: a photon counts from $count_ns ns but restarts the quench only from [expr {-$restart_ns}] ns"
}

set rearm_grid [concat [format %.2f [expr {0.05 - $restart_ns}]] {0.0 0.2 1.0 1.5 2.0 2.3 2.6 3.0 3.3 3.6 4.0 4.3 4.6 5.0 6.0}]
set chain_prev {0.2 1.0 2.0 2.6 3.0 3.6 4.3}
set chain_grid {1.0 3.3 4.3}
set hold_runs  {1.0 3.3}
set hold_grid  [list [format %.2f [expr {$restart_ns + 0.03}]] [format %.2f [expr {$restart_ns + 0.15}]] \
                    [format %.2f [expr {max(1.0, $restart_ns + 0.4)}]] 1.5 3.0 6.0 9.0 12.0 14.5]

set rearm [dict create]
foreach x $rearm_grid {
    dict set rearm $x [expr {[last_fall [list 0 [expr {$alone_ns + $x}]]] - $alone_ns}]
}
set chain {}
foreach x_prev $chain_prev {
    set second [expr {$alone_ns + $x_prev}]
    set end    [expr {$alone_ns + [dict get $rearm $x_prev]}]
    foreach x $chain_grid {
        set falls [lindex [quench [list 0 $second [expr {$end + $x}]]] 0]
        if {[llength $falls] < 2 || abs([lindex $falls end-1] - $end) > 0.05} {
            fail "quench rule: B at $x_prev ns after F_A ended at [lindex $falls end-1] ns with C behind it, not near $end ns"
        }
        lappend chain [list $x_prev $x [expr {[lindex $falls end] - $end - [dict get $rearm $x]}]]
    }
}
set hold {}
foreach x_run [concat $hold_runs [lindex $rearm_grid end]] {
    if {$x_run == [lindex $rearm_grid end]} {
        set offsets {0}
        set end $alone_ns
    } else {
        set offsets [list 0 [expr {$alone_ns + $x_run}]]
        set end [expr {$alone_ns + [dict get $rearm $x_run]}]
    }
    foreach h $hold_grid {
        set at [expr {max($end - $h, [lindex $offsets end] + 0.5)}]
        set fall [last_fall [concat $offsets $at]]
        lappend hold [list $x_run $h [expr {$fall - $end}]]
    }
}

set handle [open [file join $dir table.txt] w]
foreach row [lsort -real -index 0 $rows] {
    puts $handle [format "%.9f %.9f %.6e" {*}$row]
}
puts $handle [format "dead_ns %.4f" $dead_ns]
puts $handle [format "restart_ns %.4f" $restart_ns]
puts $handle [format "count_ns %.4f" $count_ns]
foreach x $rearm_grid {
    puts $handle [format "rearm_ns %.2f %.4f" $x [dict get $rearm $x]]
}
foreach row $chain {
    puts $handle [format "chain_ns %.2f %.2f %.4f" {*}$row]
}
foreach row $hold {
    puts $handle [format "hold_ns %.2f %.2f %.4f" {*}$row]
}
close $handle

#--- model runs -----------------------------------------------------------------------
cd $dir
if {[catch {exec iverilog -g2012 -o model.vvp $root/model/counter.sv $root/model/bench.sv 2>@1} result]} {
    fail "iverilog: $result"
}

# The model's OUT at the sample times for a photon list, both in ns
proc model_run {name photon_list sample_list} {
    global out_first release_ns exposure_ns
    foreach {file values} [list $name.photons.txt $photon_list $name.samples.txt $sample_list] {
        set handle [open $file w]
        puts $handle [join $values \n]
        close $handle
    }
    if {[catch {exec vvp -n model.vvp +photons=$name.photons.txt +samples=$name.samples.txt \
                     +result=$name.model.txt +out_release=$out_first +release_ns=$release_ns \
                     +exposure_ns=$exposure_ns 2>@1} result]} {
        fail "vvp $name: $result"
    }
    set handle [open $name.model.txt]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != [llength $sample_list]} {
        fail "model wrote [llength $lines] samples of $name, expected [llength $sample_list]"
    }
    set modelled {}
    foreach line $lines {
        lappend modelled [lindex $line 1]
    }
    return $modelled
}

# Largest |model - transistor| in LSB, each sample written to FILE
proc compare {file transistor modelled} {
    global lsb
    set handle [open $file w]
    puts $handle "sample transistor_volts model_volts error_lsb"
    set largest 0.0
    set n 0
    foreach measured $transistor predicted $modelled {
        set error [expr {($predicted - $measured) / $lsb}]
        puts $handle [format "%d %.6f %.6f %.4f" $n $measured $predicted $error]
        set largest [expr {max($largest, abs($error))}]
        incr n
    }
    close $handle
    return $largest
}

set photons {}
set samples {}
for {set n 0} {$n <= $counts} {incr n} {
    if {$n < $counts} {
        lappend photons [expr {$first_ns + $n * $period_ns}]
    }
    lappend samples [expr {$first_ns - 1 + $n * $period_ns}]
}
set modelled  [model_run staircase $photons $samples]
set error_lsb [compare compare.txt $staircase $modelled]

# The burst records, whose runs have gone on beside the others; the random
# record must hold 256 counts on the transistors
set record_lsb [dict create]
foreach name [dict keys $records] {
    set found [values [finish $name]]
    set photon_list [dict get $records $name]
    set samples [record_samples $photon_list]
    set transistor {}
    for {set k 0} {$k < [llength $samples]} {incr k} {
        lappend transistor [value $found ${name}_$k $name]
    }
    dict set record_lsb $name [compare $name.compare.txt $transistor [model_run $name $photon_list $samples]]
    if {$name eq "random"} {
        set random_counts [expr {([lindex $transistor 0] - [lindex $transistor end]) / $lsb}]
        if {$random_counts < 255.5} {
            fail "random record: the transistors took [format %.1f $random_counts] counts, under 256"
        }
    }
}
set burst_lsb [tcl::mathfunc::max {*}[dict values $record_lsb]]

set middle [lindex [lsort -real -index 0 $rows] [expr {$levels / 2}]]
puts [format "step_mv = %.4f" [expr {$lsb * 1000}]]
puts [format "table_step_mv = %.4f" [expr {[lindex $middle 1] * 1000}]]
puts [format "dead_ns = %.3f" $dead_ns]
puts [format "restart_ns = %.3f" $restart_ns]
puts [format "count_ns = %.3f" $count_ns]
puts [format "rearm_ns = %.3f" [dict get $rearm 0.0]]
puts [format "chain_max_ns = %.3f" [tcl::mathfunc::max {*}[lmap row $chain {lindex $row 2}]]]
puts [format "hold_max_ns = %.3f" [tcl::mathfunc::max {*}[lmap row $hold {lindex $row 2}]]]
puts [format "end_error_lsb = %.4f" [expr {abs([lindex $modelled end] - $out_last) / $lsb}]]
puts [format "error_lsb = %.4f" $error_lsb]
puts [format "sequences_error_lsb = %.4f" [dict get $record_lsb sequences]]
puts [format "random_error_lsb = %.4f" [dict get $record_lsb random]]
puts [format "random_counts = %.1f" $random_counts]
puts [format "burst_error_lsb = %.4f" $burst_lsb]
