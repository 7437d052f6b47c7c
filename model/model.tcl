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
proc simulate {name body} {
    global dir
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $body
    close $handle
    set start [clock seconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} result]} {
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

#--- burst record ---------------------------------------------------------------------
# Photons inside the dead time, on the staircase's drive: a pair with the
# second photon in the hold-off, a triple whose third photon lands after the
# first one's dead time but inside the second one's, and a train of seeded
# arrivals with exponential gaps from 2 ns up, 15 ns mean. OUT is compared
# 1 ns before each photon that follows a gap of 10 ns or more, when the last
# window has closed, and 40 ns after the last photon.
set burst_photons [list $first_ns [expr {$first_ns + 5}] \
                        [expr {$first_ns + 40}] [expr {$first_ns + 47}] [expr {$first_ns + 54.5}]]
expr {srand(19)}
set at [expr {$first_ns + 100}]
for {set n 0} {$n < 32} {incr n} {
    lappend burst_photons [format %.1f $at]
    set at [expr {$at + 2 - 13 * log(1 - rand())}]
}
set burst_samples {}
set last -1e9
foreach at $burst_photons {
    if {$at - $last >= 10} {
        lappend burst_samples [expr {$at - 1}]
    }
    set last $at
}
lappend burst_samples [expr {$last + 40}]

set trigger "VTRIG     TRIG  0  PWL(0 0"
foreach at $burst_photons {
    append trigger "\n+   ${at}n 0 [expr {$at + 0.05}]n 1 [expr {$at + 0.25}]n 1 [expr {$at + 0.3}]n 0"
}
set measures {}
set k 0
foreach at $burst_samples {
    append measures "let sample = 1e99
meas tran sample find offset at=${at}n
let burst_$k = base + sample
print burst_$k
"
    incr k
}
set body [rig burst]
append body "
[frame_controls]
$trigger)

.tran 20p [expr {([lindex $burst_samples end] + 1) / 1000.0}]u 0 0.25n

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
set found [values [simulate burst $body]]
set burst {}
for {set k 0} {$k < [llength $burst_samples]} {incr k} {
    lappend burst [value $found burst_$k burst]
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

#--- loss rule --------------------------------------------------------------------------
# Pairs at mid-scale: photon A at 40 ns and photon B DELAY ns later. B
# started a quench cycle of its own when the anode's last fall below 10% of
# the excess bias comes over 2 ns later than A's dead time, and B counted
# when OUT fell by over half the table step after it. Bisection between a
# delay in A's hold-off (dead - 1.5 ns) and one past A's 10% point
# (dead + 1 ns) finds, to 0.1 ns, the earliest delay at which B restarts
# the cycle and the earliest at which it counts; the run at the latter
# gives the earliest 10% point of a cycle after the one before.
set pair_index [expr {$levels / 2}]
lassign [lindex $table $pair_index] pair_level pair_step
set pair_guess [lindex $guesses $pair_index]
set pairs [dict create]

proc pair {delay} {
    global pair_level pair_step pair_guess pairs dead_ns
    set delay [format %.3f $delay]
    if {[dict exists $pairs $delay]} {
        return [dict get $pairs $delay]
    }
    set second [expr {40 + $delay}]
    set body [rig "pair $delay ns"]
    append body "
[held_controls]
VTRIG     TRIG  0  PWL(0 0 40n 0 40.05n 1 40.25n 1 40.3n 0
+                  ${second}n 0 [expr {$second + 0.05}]n 1 [expr {$second + 0.25}]n 1 [expr {$second + 0.3}]n 0)
VLEVEL    vex_level   0  {vex}

$pair_guess
.ic v(xdut.out)=$pair_level
.tran 20p 80n 0 0.25n

.control
set num_threads=1
set numdgt=10
save v(xdut.out) v(ANODE) v(vex_level)
run
let level_low = 0.1 * v(vex_level)\[0\]
let offset = v(xdut.out) - v(xdut.out)\[0\]
let fall_first = 1e99
let fall_last = 1e99
let out_b = 1e99
let out_end = 1e99
meas tran fall_first when v(ANODE)=\$&level_low fall=1 from=40n
meas tran fall_last  when v(ANODE)=\$&level_low fall=last from=40n
meas tran out_b   find offset at=${second}n
meas tran out_end find offset at=79.5n
let first_ns = (fall_first - 40n) * 1e9
let last_ns = (fall_last - 40n) * 1e9
let drop_mv = (out_b - out_end) * 1000
print first_ns
print last_ns
print drop_mv
.endc
.end
"
    set run "pair_$delay"
    set found [values [simulate $run $body]]
    set first   [value $found first_ns $run]
    set last    [value $found last_ns $run]
    set drop    [value $found drop_mv $run]
    set result [list [expr {$last > $dead_ns + 2}] [expr {$drop > 500 * $pair_step}] $first $last]
    note "$run: restarted [lindex $result 0], counted [lindex $result 1], first fall $first ns, last fall $last ns"
    dict set pairs $delay $result
    return $result
}

# Earliest delay in LOW to HIGH whose pair has property INDEX (0 restarted,
# 1 counted), to 0.1 ns; LOW must not have it and HIGH must
proc earliest {index low high} {
    if {[lindex [pair $low] $index] || ![lindex [pair $high] $index]} {
        fail "loss rule: property $index is not bracketed by $low and $high ns"
    }
    while {$high - $low > 0.1} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [pair $middle] $index]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

set early [expr {$dead_ns - 1.5}]
set late  [expr {$dead_ns + 1.0}]
set first_restart [earliest 0 $early $late]
set first_count   [earliest 1 $early $late]
if {$first_count < $first_restart} {
    fail "loss rule: B counts from $first_count ns but restarts the cycle only from $first_restart ns"
}
set alone_ns   [lindex [pair $early] 2]
set restart_ns [expr {$alone_ns - $first_restart}]
set count_ns   [expr {$first_count - $alone_ns}]
set recover_ns [lindex [pair $first_count] 3]

set handle [open [file join $dir table.txt] w]
foreach row [lsort -real -index 0 $rows] {
    puts $handle [format "%.9f %.9f %.6e" {*}$row]
}
puts $handle [format "dead_ns %.4f" $dead_ns]
puts $handle [format "recover_ns %.4f" $recover_ns]
puts $handle [format "restart_ns %.4f" $restart_ns]
puts $handle [format "count_ns %.4f" $count_ns]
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
set burst_lsb [compare burst.compare.txt $burst [model_run burst $burst_photons $burst_samples]]

set middle [lindex [lsort -real -index 0 $rows] [expr {$levels / 2}]]
puts [format "step_mv = %.4f" [expr {$lsb * 1000}]]
puts [format "table_step_mv = %.4f" [expr {[lindex $middle 1] * 1000}]]
puts [format "dead_ns = %.3f" $dead_ns]
puts [format "recover_ns = %.3f" $recover_ns]
puts [format "restart_ns = %.3f" $restart_ns]
puts [format "count_ns = %.3f" $count_ns]
puts [format "end_error_lsb = %.4f" [expr {abs([lindex $modelled end] - $out_last) / $lsb}]]
puts [format "error_lsb = %.4f" $error_lsb]
puts [format "burst_error_lsb = %.4f" $burst_lsb]
