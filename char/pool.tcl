# ngspice worker pool

namespace eval pool {
    variable workers 1
    variable running 0
    variable queue {}
    variable done {}
    variable channels {}
    variable finished 0
    variable total 0
}

# Make a run folder with its deck and the kit's start-up file
#
# The kit's .spiceinit loads the PSP model code. One thread is set there too,
# so that no run takes a second core.
proc pool::prepare {folder name text} {
    file delete -force $folder
    file mkdir $folder
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "pool: no ngspice start-up file at $init"
    }
    set handle [open $init r]
    set kit [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle $kit
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# Start one job
#
# A job that cannot be started is recorded as failed with no log, so that
# the result reader names its deck. The shell waits for ngspice rather than
# becoming it, so that it holds the job's pipe open until the run ends: an
# ngspice that wrote to run.log in the shell's place would end the pipe at
# once, and the blocking close in reap would then wait for that run while
# every other finished job stayed unread and no new one started.
proc pool::start {job} {
    variable running
    variable channels
    variable done
    variable finished
    set folder [dict get $job folder]
    set script {cd "$1" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1}
    if {[catch {open |[list sh -c $script sh $folder] r} channel]} {
        puts "char: [dict get $job name] did not start: $channel"
        file delete [dict get $job log]
        dict set job status 1
        lappend done $job
        incr finished
        return
    }
    fconfigure $channel -blocking 0
    dict set channels $channel $job
    fileevent $channel readable [list pool::reap $channel]
    incr running
}

proc pool::reap {channel} {
    variable running
    variable channels
    variable done
    variable queue
    variable finished
    variable total
    read $channel
    if {![eof $channel]} {
        return
    }
    set job [dict get $channels $channel]
    dict unset channels $channel
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} {
        set status 1
    }
    incr running -1
    incr finished
    dict set job status $status
    lappend done $job
    puts "char: [format {%3d/%d} $finished $total] [dict get $job name]"
    flush stdout
    start_next
}

# Start queued jobs up to the worker count
proc pool::start_next {} {
    variable running
    variable queue
    variable workers
    while {$running < $workers && [llength $queue] > 0} {
        set next [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start $next
    }
}

# Run a list of jobs, each a dict of name, folder and text
#
# Returns the jobs with status (the shell's exit status) and log (the path of
# ngspice's output). Jobs are never timed out. Every job runs to its end, so
# a failure in one is reported with all the others.
proc pool::run {jobs workers} {
    variable running
    variable queue
    variable done
    variable finished
    variable total
    if {$workers < 1} {
        error "pool: $workers workers"
    }
    set names {}
    foreach job $jobs {
        set name [dict get $job name]
        if {$name in $names} {
            error "pool: job name '$name' used twice"
        }
        lappend names $name
        prepare [dict get $job folder] $name [dict get $job text]
    }
    set queue {}
    set done {}
    set finished 0
    set total [llength $jobs]
    foreach job $jobs {
        dict set job log [file join [dict get $job folder] run.log]
        dict set job deck [file join [dict get $job folder] deck.sp]
        lappend queue $job
    }
    set pool::workers $workers
    start_next
    while {$running > 0} {
        vwait pool::running
    }

    # Return in the order given, every job once
    set result {}
    foreach name $names {
        set matches [lmap job $done {expr {[dict get $job name] eq $name ? $job : [continue]}}]
        if {[llength $matches] != 1} {
            error "pool: job $name came back [llength $matches] times"
        }
        lappend result [lindex $matches 0]
    }
    return $result
}
