# Cell layout build
#
# magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl
# with ICC_CELL naming the cell and ICC_OUT the GDS to write.

proc build_fail {message} {
    puts stderr "build: $message"
    quit -noprompt
    exit 1
}

# Read settings
foreach name {ICC_CELL ICC_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        build_fail "$name is not set"
    }
}
set cell $::env(ICC_CELL)
set out $::env(ICC_OUT)
set root [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root cells $cell $cell.tcl]
if {![file readable $source]} {
    build_fail "no layout source for $cell ($source)"
}

# Load template and procedures
source [file join $root layout template_read.tcl]
source [file join $root layout slice.tcl]
source [file join $root layout array.tcl]
set bits 1
if {[catch {template::load [file join $root layout template.tcl]} template]} {
    build_fail $template
}

# Draw the cell
puts "build: drawing $cell"
if {[catch {
    slice::begin ${cell}_draw $template $cell
    source $source
} message]} {
    build_fail "$cell: $message"
}

# Flatten and write
puts "build: flattening $cell"
select top cell
flatten $cell
load $cell
select top cell
slice::finish $out $bits
puts "build: wrote $out"
quit -noprompt
