# ============================================================================
# runs.tcl  ngspice run folders of the comparator's own decks
# ============================================================================

namespace eval runs {}

# ----------------------------------------------------------------------------
# One folder per deck, with the kit's .spiceinit beside it
# ----------------------------------------------------------------------------
proc runs::write {folder text models} {
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $models .spiceinit] [file join $folder .spiceinit]
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Every folder, jobs at a time
# ----------------------------------------------------------------------------
# xargs returns once every run has ended, so that their CPU time falls to
# the caller. ngspice's notes go to run.err, apart from the figures, because
# a note can split a line of run.log.
proc runs::start {folders jobs} {
    set list [file join [file dirname [lindex $folders 0]] runs.txt]
    set handle [open $list w]
    puts $handle [join $folders "\n"]
    close $handle
    catch {exec sh -c {xargs -P "$2" -I @ sh -c 'cd "@" && ngspice -b run.sp > run.log 2> run.err; echo $? > rc' < "$1"} \
        sh $list $jobs}
}

# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
# A run prints "figure NAME VALUE" lines and last "figure finished 1"; a run
# without that line raises the caller's message.
proc runs::figures {folder message} {
    set path [file join $folder run.log]
    if {![file readable $path]} { error $message }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^figure (\S+) (\S+)$} $text] {
        if {[string is double -strict $value]} { dict set values $key $value }
    }
    if {![dict exists $values finished]} { error $message }
    return $values
}
