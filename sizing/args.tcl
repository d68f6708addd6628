set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]

set cell [lindex $argv 0]
if {![dict exists $sizes $cell]} {
    puts stderr "error: no sizes for cell '$cell'"
    exit 1
}
set words {}
dict for {key value} [dict get $sizes $cell] {
    lappend words -$key $value
}
puts $words
