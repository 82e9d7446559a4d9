# LEF abstract from a built layout
#
# magic -dnull -noconsole -rcfile <kit magicrc> layout/lef_magic.tcl
# with ICC_CELL, ICC_GDS and ICC_LEF set.

proc lef_fail {message} {
    puts stderr $message
    quit -noprompt
    exit 1
}

# Read settings
foreach name {ICC_CELL ICC_GDS ICC_LEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        lef_fail "lef: $name is not set"
    }
}
set cell $::env(ICC_CELL)
set gds $::env(ICC_GDS)
set lef $::env(ICC_LEF)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout template_read.tcl]
source [file join $root layout lef.tcl]

# Read template, schematic and layout
if {[catch {
    set template [template::load [file join $root layout template.tcl]]
    set pininfo [lefout::read_pininfo [file join $root cells $cell $cell.cdl] $cell]
} message]} {
    lef_fail $message
}
if {![file readable $gds]} {
    lef_fail "lef: layout $gds not found"
}
puts "lef: reading $gds"
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    lef_fail "lef: $gds holds no cell $cell"
}
load $cell
select top cell

# Write Magic's abstract, then rewrite it
#
# Magic's own abstract stays in build/magic, because the LEF writer's
# round-trip test takes its case from there.
set raw [file join [file dirname [file dirname $lef]] magic $cell.magic.lef]
file mkdir [file dirname $lef] [file dirname $raw]
lef write $raw
set handle [open $raw r]
set text [read $handle]
close $handle
set note "Written by layout/lef_magic.tcl from the layout of $cell and layout/template.tcl."
if {[catch {lefout::rewrite $text $cell $template $pininfo $note} result]} {
    lef_fail $result
}
set handle [open $lef w]
puts -nonewline $handle $result
close $handle
puts "lef: wrote $lef"
quit -noprompt
