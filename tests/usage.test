# ============================================================================
# usage.test  CPU-minutes and ngspice runs of the test steps
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build test usage]
file delete -force $folder
file mkdir $folder

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs a script in bash with usage.sh sourced, from the project's root
proc shell {script} {
    global root
    exec bash -c "cd '$root' && source tests/usage.sh && $script" 2>@1
}

# ----------------------------------------------------------------------------
# Reading the times file
# ----------------------------------------------------------------------------
# (2 * 60 + 3.25 + 10.125) s is 13337.5 hundredths, rounded up
test usage-hand {children's user and system time against a hand sum} -body {
    set path [write times.txt "0m1.000s 0m0.500s\n2m3.250s 0m10.125s\n"]
    shell "cpu_hundredths '$path'"
} -result 13338

test usage-own-line {the shell's own line is not counted} -body {
    set path [write own.txt "9m0.000s 9m0.000s\n0m0.010s 0m0.020s\n"]
    shell "cpu_hundredths '$path'"
} -result 3

test usage-garbled {a garbled second line reads as garbled} -body {
    set path [write garbled.txt "0m1.000s 0m0.500s\n1.5 0.2\n"]
    shell "cpu_hundredths '$path'"
} -result garbled

test usage-short {a file of one line reads as garbled} -body {
    set path [write short.txt "0m1.000s 0m0.500s\n"]
    shell "cpu_hundredths '$path'"
} -result garbled

test usage-empty {an empty times output reads as unreadable, and the total as garbled} -body {
    shell "count_ngspice '$folder' && start_usage '$folder'; rm -f '$folder/times.txt'; times() { :; }; usage; echo \"\$spent \$cpu_total\""
} -result {[CPU time unreadable] garbled}

# ----------------------------------------------------------------------------
# Minutes
# ----------------------------------------------------------------------------
test usage-minutes-under {29 hundredths are 0.00 minutes, 30 are 0.01} -body {
    shell "minutes 29; echo; minutes 30"
} -result "0.00\n0.01"

test usage-minutes-carry {5999 hundredths round to 1.00 minutes, 5969 to 0.99} -body {
    shell "minutes 5999; echo; minutes 5969; echo; minutes 6000"
} -result "1.00\n0.99\n1.00"

# ----------------------------------------------------------------------------
# A step against a second measurement
# ----------------------------------------------------------------------------
# A busy loop of about 1.5 s prints its own user and system time from
# getrusage; the step's figure must agree within 0.05 s plus 10 %.
test usage-second {a step's CPU time against the process's own rusage} -body {
    set loop {import resource, time
start = time.process_time()
while time.process_time() - start < 1.5: pass
own = resource.getrusage(resource.RUSAGE_SELF)
print(own.ru_utime + own.ru_stime)}
    write loop.py $loop
    set output [shell "count_ngspice '$folder' && start_usage '$folder' && own=\$(python3 '$folder/loop.py') && usage && echo \"\$own \$cpu_total\""]
    lassign $output own total
    set seconds [expr {$total / 100.0}]
    list [expr {abs($seconds - $own) <= 0.05 + 0.1 * $own}] [expr {$own > 1.0}]
} -result {1 1}

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
test usage-runs {two runs of ngspice, one in a subshell, count two} -body {
    shell "count_ngspice '$folder' && start_usage '$folder' && ngspice -v > /dev/null && (ngspice -v > /dev/null) && usage && echo \"\$spent\""
} -match glob -result {*CPU-min, 2 ngspice runs]}

test usage-shim-twice {a shim already first on PATH is refused} -body {
    shell "count_ngspice '$folder' && count_ngspice '$folder'"
} -returnCodes error -match glob -result {*already first on PATH*}

cleanupTests
