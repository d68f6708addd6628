source [file join [file dirname [info script]] lib.tcl]
source [file join $root bench body_lever decks.tcl]

set post [file join $root bench body_lever post.py]
set cases [file join $root tests cases]
set grid [file join $cases body_lever_good.grid]

# Run the post-processing; return {exit-code output}.
proc post {args} {
    set code [catch {exec python3 $::post {*}$args 2>@1} output]
    return [list $code $output]
}

# Refused with a message that names the fault, not some other crash.
proc refused {name result pattern} {
    lassign $result code output
    check "body_lever $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]}] \
        "exit $code: [string range $output 0 200]"
}

# POST-PROCESSING ON BAD OUTPUT
lassign [post check [file join $cases body_lever_good.dat] $grid] code output
check "body_lever good output accepted" [expr {!$code}] [string range $output 0 200]

refused "garbled output fails" [post check [file join $cases body_lever_garbled.dat] $grid] garbled
refused "missing output fails" [post check [file join $cases body_lever_absent.dat] $grid] missing
refused "truncated output fails" [post check [file join $cases body_lever_truncated.dat] $grid] truncated

set dir [run_folder body_lever_bad]
close [open [file join $dir empty.dat] w]
refused "empty output fails" [post check [file join $dir empty.dat] $grid] empty

set in [open [file join $cases body_lever_good.dat]]
set text [read $in]
close $in
set out [open [file join $dir cut.dat] w]
puts -nonewline $out [string range $text 0 end-40]
close $out
refused "output cut inside a line fails" [post check [file join $dir cut.dat] $grid] truncated

# EQ. 3 AT ONE POINT
# The forward shift at V_sb = -0.3 V is about 37 mV. A 10% band holds the
# hand value against the model and fails a factor of 2 either way.
set tolerance 0.10
set dir [run_folder body_lever_eq3]
body_lever::vth_run $dir
lassign [post eq3 [file join $dir sweep.dat] [file join $dir grid.txt]] code output
if {$code} {
    check "body_lever eq3 hand shift against the model" 0 [string range $output 0 200]
} else {
    set simulated [printed $output shift_sim_mv]
    set hand [printed $output shift_hand_mv]
    set gamma [printed $output gamma]
    set two_phi [printed $output two_phi_f]
    check "body_lever eq3 hand shift against the model" \
        [expr {abs($hand / $simulated - 1) <= $tolerance}] \
        "model $simulated mV, Eq. 3 $hand mV"
    puts "note body_lever eq3: model [format %.2f $simulated] mV, Eq. 3 [format %.2f $hand] mV\
        (gamma [format %.4f $gamma] V^0.5, 2 phi_F [format %.4f $two_phi] V)"
}

# the same comparison on a threshold file whose forward shift was doubled
lassign [post eq3 [file join $cases body_lever_eq3_doubled.dat] [file join $cases body_lever_eq3.grid]] \
    code output
set caught [expr {$code == 0
    && abs([printed $output shift_hand_mv] / [printed $output shift_sim_mv] - 1) > $tolerance}]
check "body_lever eq3 band catches a doubled shift" $caught [string range $output 0 200]
