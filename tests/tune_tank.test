source [file join [file dirname [info script]] lib.tcl]

set env(OPENBLAS_NUM_THREADS) 1
set dir [run_folder tune_tank]

# 13.45 nH and 316 fF, 2.4400 GHz; the trapezoidal rule keeps the swing of
# a lossless tank, 0.6 Vpp differential from the initial condition
set inductance 13.45e-9
set capacitance 316e-15
set out [open [file join $dir tank.spice] w]
puts $out "ideal tank at the tune bench's steps
L1 outp outn $inductance
C1 outp outn $capacitance
R1 outp 0 1e12
R2 outn 0 1e12
.ic v(outp)=0.15 v(outn)=-0.15
.control
tran 12.5p 40n 0 12.5p uic
wrdata tune_fine v(outp) v(outn)
tran 25p 40n 0 25p uic
wrdata tune_coarse v(outp) v(outn)
.endc
.end"
close $out
ngspice_run $dir tank.spice

set code [catch {exec python3 -c "
import sys
sys.path.insert(0, '[file join $root bench]')
import envelope, tune
reads = \[\]
for name in ('tune_fine', 'tune_coarse'):
    wave = envelope.read_wrdata('[file join $dir]/' + name, \['outp', 'outn'\])
    inside = wave\['time'\] >= 40e-9 - tune.WINDOW_S
    reads.append(tune.dwell_frequency(wave\['time'\]\[inside\], wave\['outp'\]\[inside\] - wave\['outn'\]\[inside\], 'tank'))
print(reads\[0\], tune.extrapolated(*reads))
" 2>@1} output]
set hand [expr {1.0 / (2.0 * acos(-1.0) * sqrt($inductance * $capacitance))}]
if {$code || [llength $output] != 2} {
    check "tune_tank read of an ideal tank" 0 "exit $code: $output"
} else {
    lassign $output fine read
    puts [format "note tune_tank: hand %.6f GHz, 12.5 ps alone %.6f GHz, extrapolated %.6f GHz" \
        [expr {$hand / 1e9}] [expr {$fine / 1e9}] [expr {$read / 1e9}]]
    check "tune_tank extrapolated read within 0.05% of 1/(2 pi sqrt(L C))" [expr {abs($read / $hand - 1) < 5e-4}] \
        "[expr {$read / 1e9}] against [expr {$hand / 1e9}] GHz"
    # the 12.5 ps run alone is 0.3% low, so the test would see an extrapolation left out
    check "tune_tank 12.5 ps run alone reads more than 0.1% low" [expr {$fine / $hand - 1 < -1e-3}] \
        "[expr {$fine / 1e9}] against [expr {$hand / 1e9}] GHz"
}
