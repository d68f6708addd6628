source [file join [file dirname [info script]] lib.tcl]

proc text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

set dir [run_folder size_outputs]

# PARAMS
set written [file join $dir params.spice]
if {[catch {exec tclsh [file join $root sizing params.tcl] $written 2>@1} output]} {
    check "size_outputs params write" 0 $output
} else {
    check "size_outputs sizing/sizes.spice is what params.tcl writes from sizing/sizes.tcl" \
        [expr {[text $written] eq [text [file join $root sizing sizes.spice]]}] \
        "run `tclsh sizing/params.tcl sizing/sizes.spice` or size.tcl"
}

# SIZE
set code [catch {exec tclsh [file join $root sizing size.tcl] -out $dir -work [file join $dir work] 2>@1} output]
set log [open [file join $dir size.log] w]
puts $log $output
close $log
if {$code} {
    regexp -line {^error: .*$} $output reason
    check "size_outputs size.tcl reproduces the committed sizes" 0 \
        "it stopped: [expr {[info exists reason] ? $reason : [string range $output end-300 end]}]"
} else {
    foreach name {sizes.tcl sizes.spice} {
        check "size_outputs size.tcl reproduces sizing/$name" \
            [expr {[text [file join $dir $name]] eq [text [file join $root sizing $name]]}] \
            "[file join $dir $name] differs from sizing/$name"
    }
}
