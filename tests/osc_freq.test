source [file join [file dirname [info script]] lib.tcl]
source [file join $root model sweep.tcl]
source [file join $root sizing sizes.tcl]

set f [open [file join $root tests cases osc_tt_code15.txt]]
set measured [expr {[printed [read $f] f_ghz] * 1e9}]
close $f

# L and the spiral's own capacitance from the model at 27 C
set spiral [dict get $sizes spiral]
set model [inductor::build [dict get $spiral n] [dict get $spiral w] [dict get $spiral s] [dict get $spiral d_out]]
set fig [inductor::figures $model $measured 27.0]

# the tank at tt, code 15, VCTRL 0, differential: bank and varactor as
# extracted (sizing/primitives.txt), pairs and detectors at the power-up
# operating point (sizing/size.tcl on commit 6dfd197: 72.3 and 7.5 fF), and
# the bench's div2 stand-in of 8 fF a side
set f [open [file join $root sizing primitives.txt]]
set text [read $f]
close $f
set c_ext [expr {([printed $text tt.bank_c15_ff] + [printed $text tt.varactor_c00_ff] + 72.3 + 7.5 + 4.0) * 1e-15}]
set hand [expr {1.0 / (2.0 * acos(-1.0) * sqrt([dict get $model l] * ($c_ext + [dict get $fig c_self])))}]
set ratio [expr {$measured / $hand}]
puts [format "note osc_freq: bench %.4f GHz, hand %.4f GHz from L %.3f nH and C %.1f fF with %.1f fF of the spiral's own, ratio %.3f" \
    [expr {$measured / 1e9}] [expr {$hand / 1e9}] [expr {[dict get $model l] * 1e9}] [expr {$c_ext * 1e15}] \
    [expr {[dict get $fig c_self] * 1e15}] $ratio]
# the extracted bank and varactor hold wiring that the schematic lacks, so
# the bench reads high; a factor of 2 in C moves the ratio by 1.41
check "osc_freq settled frequency against the tank's LC" [expr {$ratio > 0.9 && $ratio < 1.15}] "ratio $ratio"
