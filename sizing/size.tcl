namespace eval size {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $size::root model inductor.tcl]
source [file join $size::here params.tcl]

namespace eval size {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # CORNERS
    # The VCO's corners and FF 1.32 V 125 C (ff_hot), which the current row
    # needs as well. ff_hot takes res bcs, the low end of R_B.
    variable corners {
        tt      {models tt res typ cap typ vdd 1.2  temp 27}
        ss_hot  {models ss res wcs cap wcs vdd 1.08 temp 125}
        ff_cold {models ff res bcs cap bcs vdd 1.32 temp -40}
        fs      {models fs res typ cap typ vdd 1.2  temp 27}
        sf      {models sf res typ cap typ vdd 1.2  temp 27}
        ss_cold {models ss res wcs cap wcs vdd 1.08 temp -40}
        ff_hot  {models ff res bcs cap bcs vdd 1.32 temp 125}
    }
    variable vco_corners {tt ss_hot ff_cold fs sf ss_cold}

    # DEVICE SWEEP
    # One finger of each pair device as the extraction writes it (W 1 um,
    # L 0.13 um, shared source and drain of 0.19 pm2), gate on drain, with
    # the body forward biased, and one varactor finger at V_DS = 0.
    variable finger {w 1u l 0.13u ad 0.19p as 0.19p pd 1.38u ps 1.38u}
    variable vgs_grid {0 1.32 0.005}
    variable fwd_grid {0 0.5 0.025}
    variable quantities {ids gm gds cgg cdd cgd cdg cgsol cgdol cjd}
    variable positive {ids gm gds}
    variable corebias_step 0.005
    # the varactor bench's VCTRL points, 0 to VDD in 24 steps
    variable varactor_points 25

    # SPIRAL
    variable f0 2.44e9
    variable scales {0.9 1.0 1.1}
    variable band {2.34e9 2.53e9}
}

# LIMITS
# Rows of the locked VCO limits, name -> {min max}, "" where a side is open.
proc size::limits {path} {
    set text [read $path "limits"]
    set out {}
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set start [lindex $block 1]
        set next [string first "\[\[" $text $start]
        set body [string range $text $start [expr {$next < 0 ? "end" : $next - 1}]]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> name]} continue
        set bounds {}
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $body -> value]} {
                lappend bounds $value
            } else {
                lappend bounds ""
            }
        }
        dict set out $name $bounds
    }
    return $out
}

proc size::limit {limits row side} {
    if {![dict exists $limits $row]} {
        error "no row $row in the VCO limits"
    }
    set value [lindex [dict get $limits $row] [expr {$side eq "max"}]]
    if {![string is double -strict $value]} {
        error "row $row has no $side"
    }
    return $value
}

# RUNNING
proc size::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict get $corners $name]
}

proc size::corner_lines {name {libraries {mos res cap}}} {
    set setting [corner $name]
    set lines {}
    foreach library $libraries {
        switch $library {
            mos {lappend lines ".lib cornerMOSlv.lib mos_[dict get $setting models]"}
            res {lappend lines ".lib cornerRES.lib res_[dict get $setting res]"}
            cap {lappend lines ".lib cornerCAP.lib cap_[dict get $setting cap]"}
        }
    }
    lappend lines ".temp [dict get $setting temp]"
    return $lines
}

proc size::write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc size::read {path what} {
    if {![file readable $path]} {
        error "missing $what $path"
    }
    set in [open $path]
    set text [::read $in]
    close $in
    if {[string trim $text] eq ""} {
        error "empty $what $path"
    }
    return $text
}

# ngspice in batch mode in dir, one thread, the kit's .spiceinit beside the deck.
proc size::ngspice {dir deck} {
    variable pdk_root
    set ::env(PDK_ROOT) $pdk_root
    set ::env(PDK) ihp-sg13g2
    set init [read [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] "kit .spiceinit"]
    write [file join $dir .spiceinit] "$init\nset num_threads=1\n"
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    set log [read [file join $dir ngspice.log] "ngspice log"]
    if {$code} {
        error "ngspice failed in $dir: $message"
    }
    if {[regexp -line -nocase {^.*(error|fatal|aborted|too small|singular).*$} $log line]} {
        error "ngspice in $dir: $line"
    }
    return $log
}

proc size::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# A value printed once as "name = value".
proc size::printed {text name where} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        error "$where: no value for $name"
    }
    if {[llength $found] > 2} {
        error "$where: $name given more than once"
    }
    set value [lindex $found 1]
    if {![finite $value]} {
        error "$where: $name is '$value', not a number"
    }
    return $value
}

# GRIDS
proc size::grid {spec} {
    lassign $spec start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$start + $i * $step}]
    }
    return $values
}

# DEVICE TABLES
proc size::device_deck {corner} {
    variable finger
    variable vgs_grid
    variable fwd_grid
    variable quantities
    set setting [corner $corner]
    set vdd [dict get $setting vdd]
    set geometry [join [lmap {key value} $finger {string cat $key = $value}]]
    set lines [list "pair devices at $corner" {*}[corner_lines $corner mos]]
    lappend lines "XN gn gn 0 bn sg13_lv_nmos $geometry ng=1" "vg gn 0 0" "vf bn 0 0"
    # the PMOS with its source at 0, so gate, drain and body are negative
    lappend lines "XP gp gp 0 bp sg13_lv_pmos $geometry ng=1" "eg gp 0 gn 0 -1" "ef bp 0 bn 0 -1"
    set columns [list v(bn)]
    foreach device {XN XP} model {nmos pmos} {
        foreach quantity $quantities {
            lappend columns "@n.[string tolower $device].nsg13_lv_${model}\[$quantity\]"
        }
    }
    lassign $vgs_grid v0 v1 dv
    lassign $fwd_grid b0 b1 db
    lappend lines ".control" "save [join $columns]" "dc vg $v0 $v1 $dv vf $b0 $b1 $db" \
        "set wr_vecnames" "set wr_singlescale" "set numdgt=10" "wrdata devices.dat [join $columns]"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc size::varactor_deck {corner varactor} {
    variable f0
    variable varactor_points
    set vdd [dict get [corner $corner] vdd]
    set lines [list "varactor fingers at $corner" {*}[corner_lines $corner mos]]
    # varactor fingers in the kit's RF model (NQS, gate resistance), which
    # holds the channel loss that the quasi-static model of the extraction
    # lacks: gate at VDD/2, n-well at VDD, source and drain at VCTRL
    set currents {}
    for {set index 0} {$index < $varactor_points} {incr index} {
        set vctrl [expr {$vdd * $index / ($varactor_points - 1.0)}]
        lappend lines "XV$index cv$index gv$index cv$index nwv sg13_lv_pmos w=[dict get $varactor w]u l=[dict get $varactor l]u ng=1 rfmode=1" \
            "vcv$index cv$index 0 $vctrl" "vgv$index gv$index 0 dc [expr {$vdd / 2.0}] ac 1"
        lappend currents i(vgv$index)
    }
    lappend lines "vnw nwv 0 $vdd" ".control" "save [join $currents]" "ac lin 1 $f0 $f0" "let omega = 2*pi*$f0"
    for {set index 0} {$index < $varactor_points} {incr index} {
        set into [expr {$index ? ">>" : ">"}]
        lappend lines "let varactor_g$index = real(-i(vgv$index))" "let varactor_c$index = imag(-i(vgv$index))/omega" \
            "echo varactor_g$index = \$&varactor_g$index $into varactor.txt" \
            "echo varactor_c$index = \$&varactor_c$index >> varactor.txt"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Sweep one corner into dir: the table is dir/devices.dat, and the varactor
# figures are in dir/varactor/varactor.txt.
proc size::device_run {corner varactor dir} {
    file delete -force $dir
    file mkdir [file join $dir varactor]
    write [file join $dir devices.spice] [device_deck $corner]
    ngspice $dir devices.spice
    write [file join $dir varactor varactor.spice] [varactor_deck $corner $varactor]
    ngspice [file join $dir varactor] varactor.spice
}

# The table of one corner, {nmos {fwd {vgs {quantity value ...}}} pmos ...
# varactor {index {g .. c ..} ...}}, the last with the RF model's conductance
# and capacitance of one varactor finger at each VCTRL point. A file that is
# missing, garbled or short, or a value that is not a finite number, is
# refused.
proc size::device_table {dir} {
    variable vgs_grid
    variable fwd_grid
    variable quantities
    set path [file join $dir devices.dat]
    set lines [split [string trim [read $path "gm/Id table"]] \n]
    set header [lindex $lines 0]
    set width [expr {2 + 2 * [llength $quantities]}]
    if {[llength $header] != $width || [lindex $header 1] ne "v(bn)"} {
        error "$path: garbled header, expected $width columns"
    }
    set vgs_values [grid $vgs_grid]
    set fwd_values [grid $fwd_grid]
    set expected [expr {[llength $vgs_values] * [llength $fwd_values]}]
    if {[llength $lines] - 1 != $expected} {
        error "$path: [expr {[llength $lines] - 1}] points, the sweep has $expected"
    }
    set table {}
    set row 0
    foreach fwd $fwd_values {
        foreach vgs $vgs_values {
            incr row
            set words [lindex $lines $row]
            if {[llength $words] != $width} {
                error "$path: garbled line [expr {$row + 1}], [llength $words] columns for $width"
            }
            foreach word $words {
                if {![finite $word]} {
                    error "$path: line [expr {$row + 1}]: '$word' is not a finite number"
                }
            }
            if {abs([lindex $words 0] - $vgs) > 1e-6 || abs([lindex $words 1] - $fwd) > 1e-6} {
                error "$path: line [expr {$row + 1}] is at [lindex $words 0] V, [lindex $words 1] V, not on the sweep grid ($vgs V, $fwd V)"
            }
            set index 2
            foreach device {nmos pmos} {
                set point {}
                foreach quantity $quantities {
                    dict set point $quantity [lindex $words $index]
                    incr index
                }
                dict set table $device [format %.3f $fwd] [format %.3f $vgs] $point
            }
        }
    }
    set path [file join $dir varactor varactor.txt]
    set text [read $path "varactor figures"]
    variable varactor_points
    for {set index 0} {$index < $varactor_points} {incr index} {
        foreach quantity {g c} {
            dict set table varactor $index $quantity [printed $text varactor_$quantity$index $path]
        }
    }
    return $table
}

# HEAD SOURCE
# The corebias subcircuit as xschem wrote it, without the .param lines that
# make put in front, so that a deck can give it other sizes.
proc size::corebias_subcircuit {path} {
    set text [read $path "corebias netlist"]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+corebias\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return [join $lines \n]
        }
    }
    error "$path holds no complete corebias subcircuit"
}

proc size::corebias_deck {corner sizes subcircuit} {
    variable corebias_step
    set vdd [dict get [corner $corner] vdd]
    set lines [list "head source at $corner" {*}[corner_lines $corner {mos res}]]
    lappend lines {*}[params::lines $sizes] $subcircuit
    lappend lines "xcb vdd vt vb1 vb2 0 corebias" "vdd vdd 0 $vdd" "vt vt 0 0"
    # the resistors alone, at 0.3 V
    foreach {name model length} {r1 rhigh corebias_r1_len r2 rhigh corebias_r2_len r3 rhigh corebias_r3_len \
            r4 rhigh corebias_r4_len rb rppd corebias_rb_len} {
        lappend lines "xq$name q$name 0 0 $model w=0.5e-6 l={$length} m=1 b=0" "vq$name q$name 0 0.3"
    }
    set columns {i(vdd) i(vt) v(vb1) v(vb2)}
    lappend lines ".control" "save v(vt) [join $columns] i(vqr1) i(vqr2) i(vqr3) i(vqr4) i(vqrb)" \
        "dc vt 0 $vdd $corebias_step" "set wr_vecnames" "set wr_singlescale" "set numdgt=10" \
        "wrdata corebias.dat [join $columns]"
    foreach name {r1 r2 r3 r4 rb} {
        lappend lines "let ohm_$name = -0.3/i(vq$name)\[0\]" "print ohm_$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc size::corebias_run {corner sizes subcircuit dir} {
    file delete -force $dir
    file mkdir $dir
    write [file join $dir corebias.spice] [corebias_deck $corner $sizes $subcircuit]
    ngspice $dir corebias.spice
}

# The head source of one corner: {vt {...} supply {...} head {...} vb1 {...}
# vb2 {...} r1 .. rb}, currents positive out of VDD and into VT.
proc size::corebias_table {dir vdd} {
    variable corebias_step
    set path [file join $dir corebias.dat]
    set lines [split [string trim [read $path "head source table"]] \n]
    if {[llength [lindex $lines 0]] != 5} {
        error "$path: garbled header"
    }
    set expected [expr {int(round($vdd / $corebias_step)) + 1}]
    if {[llength $lines] - 1 != $expected} {
        error "$path: [expr {[llength $lines] - 1}] points, the sweep has $expected"
    }
    set table [dict create vt {} supply {} head {} vb1 {} vb2 {}]
    for {set row 1} {$row <= $expected} {incr row} {
        set words [lindex $lines $row]
        if {[llength $words] != 5} {
            error "$path: garbled line [expr {$row + 1}]"
        }
        foreach word $words {
            if {![finite $word]} {
                error "$path: line [expr {$row + 1}]: '$word' is not a finite number"
            }
        }
        lassign $words vt i_vdd i_vt vb1 vb2
        if {abs($vt - ($row - 1) * $corebias_step) > 1e-6} {
            error "$path: line [expr {$row + 1}] is at VT $vt V, off the sweep grid"
        }
        dict lappend table vt $vt
        dict lappend table supply [expr {-$i_vdd}]
        dict lappend table head $i_vt
        dict lappend table vb1 $vb1
        dict lappend table vb2 $vb2
    }
    set log [read [file join $dir ngspice.log] "ngspice log"]
    foreach name {r1 r2 r3 r4 rb} {
        set value [printed $log ohm_$name "$dir/ngspice.log"]
        if {$value <= 0} {
            error "$dir/ngspice.log: $name reads $value ohm"
        }
        dict set table $name $value
    }
    return $table
}

# SPIRAL
# The extracted spiral (layout/extract.tcl) with the model's subcircuit for L
# scaled by scale, driven LA to LB with LC open and SUB grounded: the
# conductance at f0, the external capacitance that tunes it to each band
# edge, and the SRF, at temp.
proc size::spiral_deck {scale temp extracted} {
    variable f0
    variable band
    lassign $band f_low f_high
    set lines [list "extracted spiral at [format %.2f $scale] L, $temp C" ".temp $temp"]
    lappend lines ".include inductor3.spice" ".include $extracted"
    lappend lines "xs la lb lc 0 spiral" "ldc la 0 1" "iac lb la dc 0 ac 1"
    lappend lines ".control" "ac lin 1 $f0 $f0" "let g_l = real(1/(v(la) - v(lb)))" "print g_l"
    foreach {tag f} [list low $f_low high $f_high] {
        lappend lines "ac lin 1 $f $f" "let c_ext_$tag = -imag(1/(v(la) - v(lb)))/(2*pi*$f)" "print c_ext_$tag"
    }
    lappend lines "ac lin 2801 1e9 15e9" "let x = imag(v(la) - v(lb))" "meas ac srf when x=0 fall=1" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# {scale {temp {g_l c_ext_low c_ext_high srf}}} of the spiral in sizes.
proc size::spiral_figures {sizes extracted work} {
    variable scales
    set spiral [dict get $sizes spiral]
    set model [inductor::build [dict get $spiral n] [dict get $spiral w] [dict get $spiral s] [dict get $spiral d_out] 1]
    set figures {}
    foreach scale $scales {
        set moved [dict replace $model l [expr {[dict get $model l] * $scale}]]
        set dir [file join $work [format %.2f $scale]]
        file delete -force $dir
        file mkdir $dir
        write [file join $dir inductor3.spice] [inductor::subcircuit $moved "sizing/size.tcl at [format %.2f $scale] L"]\n
        foreach temp {-40 27 125} {
            set deck spiral_$temp.spice
            write [file join $dir $deck] [spiral_deck $scale $temp $extracted]
            set log [ngspice $dir $deck]
            foreach name {g_l c_ext_low c_ext_high srf} {
                dict set figures $scale $temp $name [printed $log $name "$dir/ngspice.log"]
            }
        }
    }
    return $figures
}

# OPERATING POINT
# Values of one finger at (vgs, fwd), bilinear on the sweep grid, in the log
# for the quantities that grow exponentially in weak inversion.
proc size::at {table device vgs fwd} {
    variable vgs_grid
    variable fwd_grid
    variable quantities
    variable positive
    lassign $vgs_grid v0 v1 dv
    lassign $fwd_grid b0 b1 db
    if {$vgs < $v0 || $vgs > $v1 || $fwd < $b0 - 1e-9 || $fwd > $b1 + 1e-9} {
        error "$device at V_GS [format %.3f $vgs] V and [format %.3f $fwd] V of forward bias lies outside the gm/Id table"
    }
    set fwd [expr {min(max($fwd, $b0), $b1)}]
    set i [expr {min(int(($vgs - $v0) / $dv), int(round(($v1 - $v0) / $dv)) - 1)}]
    set j [expr {min(int(($fwd - $b0) / $db), int(round(($b1 - $b0) / $db)) - 1)}]
    set x [expr {($vgs - $v0 - $i * $dv) / $dv}]
    set y [expr {($fwd - $b0 - $j * $db) / $db}]
    set corners {}
    foreach {di dj} {0 0 1 0 0 1 1 1} {
        lappend corners [dict get $table $device [format %.3f [expr {$b0 + ($j + $dj) * $db}]] \
            [format %.3f [expr {$v0 + ($i + $di) * $dv}]]]
    }
    set weights [list [expr {(1 - $x) * (1 - $y)}] [expr {$x * (1 - $y)}] [expr {(1 - $x) * $y}] [expr {$x * $y}]]
    set out {}
    foreach quantity $quantities {
        set values [lmap point $corners {dict get $point $quantity}]
        set logarithmic [expr {$quantity in $positive}]
        foreach value $values {
            if {$value <= 0} {
                set logarithmic 0
            }
        }
        set sum 0.0
        foreach value $values weight $weights {
            set sum [expr {$sum + $weight * ($logarithmic ? log($value) : $value)}]
        }
        dict set out $quantity [expr {$logarithmic ? exp($sum) : $sum}]
    }
    return $out
}

# Linear interpolation of one column of the head source table at VT.
proc size::along {corebias column vt} {
    variable corebias_step
    set values [dict get $corebias $column]
    set last [expr {[llength $values] - 1}]
    set position [expr {$vt / $corebias_step}]
    set i [expr {max(0, min(int($position), $last - 1))}]
    set x [expr {$position - $i}]
    return [expr {(1 - $x) * [lindex $values $i] + $x * [lindex $values [expr {$i + 1}]]}]
}

# Root of a function that changes sign once on [lo, hi].
proc size::bisect {lo hi command {tolerance 1e-6}} {
    set f_lo [{*}$command $lo]
    set f_hi [{*}$command $hi]
    if {$f_lo == 0 || $f_hi == 0} {
        return [expr {$f_lo == 0 ? $lo : $hi}]
    }
    if {($f_lo < 0) == ($f_hi < 0)} {
        error "[lindex $command 0] keeps one sign from $lo to $hi"
    }
    while {$hi - $lo > $tolerance} {
        set mid [expr {($lo + $hi) / 2.0}]
        set f_mid [{*}$command $mid]
        if {($f_mid < 0) == ($f_lo < 0)} {
            set lo $mid
            set f_lo $f_mid
        } else {
            set hi $mid
        }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# CORE AT DC
# op holds the case being solved: tables, fingers and bias.
namespace eval size {
    variable op {}
}

proc size::bias_at {vt} {
    variable op
    set bias [dict get $op bias]
    if {$bias eq "zero"} {
        return {0.0 0.0}
    }
    if {[llength $bias] == 2} {
        return $bias
    }
    set corebias [dict get $op corebias]
    return [list [along $corebias vb2 $vt] [expr {max(0.0, $vt - [along $corebias vb1 $vt])}]]
}

# NMOS current less PMOS current at VT and cm, in A.
proc size::imbalance {vt cm} {
    variable op
    dict with op {}
    lassign [bias_at $vt] fwd_n fwd_p
    return [expr {$nf_n * [dict get [at $devices nmos $cm $fwd_n] ids]
        - $nf_p * [dict get [at $devices pmos [expr {$vt - $cm}] $fwd_p] ids]}]
}

proc size::common_mode {vt} {
    return [bisect 0.0 $vt [list size::imbalance $vt]]
}

# Core current less head source current at VT.
proc size::excess {vt} {
    variable op
    dict with op {}
    set cm [common_mode $vt]
    lassign [bias_at $vt] fwd_n
    return [expr {2.0 * $nf_n * [dict get [at $devices nmos $cm $fwd_n] ids] - [along $corebias head $vt]}]
}

# The balanced core (OUTP = OUTN = cm) at DC: the NMOS pair from VSS on VB2,
# the PMOS pair from VT on VB1, carrying what the head source gives at VT,
# so the head source sits in triode where VT comes close to VDD. bias is
# powerup (VB2 and VB1 from corebias), zero, or the forward biases {n p}. Returns the node voltages,
# currents and the per-device values (nmos, pmos) scaled to the fingers.
proc size::operating_point {devices corebias nf_n nf_p bias} {
    variable op
    set op [dict create devices $devices corebias $corebias nf_n $nf_n nf_p $nf_p bias $bias]
    set vt [bisect 0.0 [lindex [dict get $corebias vt] end] size::excess]
    set cm [common_mode $vt]
    lassign [bias_at $vt] fwd_n fwd_p
    set result [dict create vt $vt cm $cm fwd_n $fwd_n fwd_p $fwd_p \
        head [along $corebias head $vt] supply [along $corebias supply $vt] \
        head_open [lindex [dict get $corebias head] 0]]
    foreach device {nmos pmos} nf [list $nf_n $nf_p] vgs [list $cm [expr {$vt - $cm}]] fwd [list $fwd_n $fwd_p] {
        dict set result $device [dict map {quantity value} [at $devices $device $vgs $fwd] {
            expr {$value * $nf}
        }]
    }
    dict set result core [expr {2.0 * [dict get $result nmos ids]}]
    return $result
}

# PRIMITIVES
# The R+C figures of the primitives (sizing/primitives.txt, written by
# sizing/collect.tcl): corner -> {bank_c bank_g var_c var_q c_min c_max} in
# F and S, and the wiring of the pairs per finger.
proc size::primitives {path} {
    variable vco_corners
    variable varactor_points
    set text [read $path "primitive figures"]
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![regexp {^(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: garbled line $number: $line"
        }
        if {![finite $value]} {
            error "$path: $name is '$value', not a number"
        }
        if {[dict exists $values $name]} {
            error "$path: $name given twice"
        }
        dict set values $name $value
    }
    set need {{name} {
        upvar values values path path
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
        return [dict get $values $name]
    }}
    set out {}
    foreach corner $vco_corners {
        set bank_c {}
        set bank_g {}
        for {set code 0} {$code < 16} {incr code} {
            lappend bank_c [expr {[apply $need $corner.bank_c[format %02d $code]_ff] * 1e-15}]
            lappend bank_g [expr {[apply $need $corner.bank_g[format %02d $code]_us] * 1e-6}]
        }
        set var_c {}
        for {set index 0} {$index < $varactor_points} {incr index} {
            lappend var_c [expr {[apply $need $corner.varactor_c[format %02d $index]_ff] * 1e-15}]
        }
        set var_q [lmap tag {low mid high} {apply $need $corner.varactor_q_$tag}]
        foreach value [concat $bank_c $bank_g $var_c $var_q] {
            if {$value <= 0} {
                error "$path: a figure at $corner is $value, not positive"
            }
        }
        dict set out $corner [dict create bank_c $bank_c bank_g $bank_g var_c $var_c var_q $var_q \
            c_min [expr {[apply $need $corner.varactor_c_min_ff] * 1e-15}] \
            c_max [expr {[apply $need $corner.varactor_c_max_ff] * 1e-15}]]
    }
    foreach {cell extracted} {pair_n pair_n_iso pair_p pair_p} {
        set nf [apply $need $cell.nf]
        set wiring [apply $need $extracted.wiring_diff_ff]
        if {$nf <= 0 || $wiring <= 0} {
            error "$path: $cell has $nf fingers and $wiring fF of wiring"
        }
        dict set out wiring $cell [expr {$wiring * 1e-15 / $nf}]
    }
    return $out
}

# TANK
# Differential capacitance of a cross-coupled pair from the values of one
# device: (C_gg + C_dd + C_gd + C_dg)/2 with the overlaps and the drain
# junction, the gate-drain overlap counting four times (Miller).
proc size::pair_capacitance {values} {
    dict with values {}
    return [expr {($cgg + $cdd + $cgd + $cdg + $cgsol + 4.0 * $cgdol + $cjd) / 2.0}]
}

# Loss of the varactor at each VCTRL point of its bench, differential: the
# extracted capacitance at the loss tangent of the kit's RF model of one
# finger (channel and gate, which the quasi-static model of the extraction
# lacks; it reads Q of about 6 at VCTRL = VDD, as the hand estimate of
# doc/primitives.md does) plus the extraction's own loss, taken at the
# lowest of the bench's three Q points. The RF card's own capacitance reads
# 1 to 3 fF a finger above the quasi-static one, so only its Q is taken.
proc size::varactor_loss {primitive devices} {
    variable f0
    variable varactor_points
    set omega [expr {2.0 * acos(-1.0) * $f0}]
    set q_bench [tcl::mathfunc::min {*}[dict get $primitive var_q]]
    set loss {}
    set index 0
    foreach c [dict get $primitive var_c] {
        set finger [dict get $devices varactor $index]
        set q_rf [expr {[dict get $finger c] * $omega / [dict get $finger g]}]
        if {$q_rf <= 0} {
            error "the varactor finger's RF model reads Q $q_rf at point $index"
        }
        lappend loss [expr {$omega * $c * (1.0 / $q_rf + 1.0 / $q_bench)}]
        incr index
    }
    if {$index != $varactor_points} {
        error "$index varactor points for $varactor_points"
    }
    return $loss
}

proc size::argmax {values} {
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# CHECKS
# Every check returns a dict: check, corner, value, bound, ok and text, the
# last naming the figures behind it.
proc size::result {check corner value relation bound unit text} {
    set ok [expr {$relation eq "<=" ? $value <= $bound : $value >= $bound}]
    return [dict create check $check corner $corner value $value relation $relation bound $bound \
        unit $unit ok $ok text $text]
}

# Eq. 5 and 6 at one corner and one tank case: |G_m| = (G_mN + G_mP)/2
# against G_p = g_v + g_L + g_ds,p + g_ds,n, all differential.
proc size::eq6 {corner case op tank margin} {
    set gm [expr {([dict get $op nmos gm] + [dict get $op pmos gm]) / 2.0}]
    set gds_n [expr {[dict get $op nmos gds] / 2.0}]
    set gds_p [expr {[dict get $op pmos gds] / 2.0}]
    dict with tank {}
    set g_p [expr {$g_bank + $g_var + $g_l + $gds_n + $gds_p}]
    set ratio [expr {$gm / $g_p}]
    set text [format "|Gm| %.1f uS (N %.1f, P %.1f); G_p %.1f uS: g_L %.1f, bank %.1f (code %d), varactor %.1f (VCTRL %.3f V), g_ds,n %.1f, g_ds,p %.1f; VT %.3f V (head source %.3f V, %.0f%% of its current at VT = 0), VB2 %.3f V, VT - VB1 %.3f V, core %.1f uA" \
        [expr {$gm * 1e6}] [expr {[dict get $op nmos gm] / 2e-6}] [expr {[dict get $op pmos gm] / 2e-6}] \
        [expr {$g_p * 1e6}] [expr {$g_l * 1e6}] [expr {$g_bank * 1e6}] $code [expr {$g_var * 1e6}] $vctrl \
        [expr {$gds_n * 1e6}] [expr {$gds_p * 1e6}] [dict get $op vt] [expr {$vdd - [dict get $op vt]}] \
        [expr {100.0 * [dict get $op head] / [dict get $op head_open]}] [dict get $op fwd_n] [dict get $op fwd_p] \
        [expr {[dict get $op core] * 1e6}]]
    return [result eq6_$case $corner $ratio >= $margin "" $text]
}

# Steady state of the body loop: the detectors hold VB2 at the lower peak of
# the outputs and VB1 at the upper one, cm -+ Vpp/4 (design review R2), and
# the amplitude is what the core current at that bias gives when the core
# switches it whole through the tank, 2 (4/pi) I / G_p, no more than the
# rails allow (2 VT). The DC current is below the mean current in
# oscillation, so the amplitude comes out low and the bias high.
proc size::steady {inputs sizes corner} {
    set devices [dict get $inputs devices $corner]
    set corebias [dict get $inputs corebias $corner]
    set nf_n [dict get $sizes pair_n nf]
    set nf_p [dict get $sizes pair_p nf]
    set zero [operating_point $devices $corebias $nf_n $nf_p zero]
    set case [dict get [tank_cases $inputs $corner 0.9] most_loss]
    set shortfall [list {inputs devices corebias nf_n nf_p zero case vpp} {
        set cm [dict get $zero cm]
        set fwd_n [expr {min(max([dict get $zero cm] - $vpp / 4.0, 0.0), 0.5)}]
        set fwd_p [expr {min(max([dict get $zero vt] - [dict get $zero cm] - $vpp / 4.0, 0.0), 0.5)}]
        set op [size::operating_point $devices $corebias $nf_n $nf_p [list $fwd_n $fwd_p]]
        set estimate [expr {min(8.0 / acos(-1.0) * [dict get $op core] / [size::tank_loss $case $op], 2.0 * [dict get $op vt])}]
        return [expr {$estimate - $vpp}]
    }]
    set vpp [bisect 0.0 [expr {2.0 * [dict get $zero vt]}] \
        [list apply $shortfall $inputs $devices $corebias $nf_n $nf_p $zero $case] 1e-3]
    set fwd_n [expr {[dict get $zero cm] - $vpp / 4.0}]
    set fwd_p [expr {[dict get $zero vt] - [dict get $zero cm] - $vpp / 4.0}]
    set op [operating_point $devices $corebias $nf_n $nf_p \
        [list [expr {min(max($fwd_n, 0.0), 0.5)}] [expr {min(max($fwd_p, 0.0), 0.5)}]]]
    return [dict create vpp $vpp fwd_n $fwd_n fwd_p $fwd_p op $op g_p [tank_loss $case $op]]
}

# DESIGN CHOICES
namespace eval size {
    # Eq. 6 holds at the worst corner, code, VCTRL and 0.9 L already. The
    # margin covers what the corners leave out: the highest TopMetal sheet
    # resistance of section 2.13 (R_p -11%) and the lowest substrate
    # resistivity (-8%), 1 / (0.89 x 0.92) = 1.22, rounded up.
    variable eq6_margin 1.25
    # The amplitude estimate takes the whole core current as switched, which
    # holds only for a swing well past the pairs' switching voltage.
    variable amplitude_margin 1.5
    # VT ripples at 2f by about 50 mV (design review R15), which the P
    # junction sees on top of its mean bias.
    variable vt_ripple 0.05
    # tank parts not built yet, differential: two shielded tank routes of
    # 100 um of TopMetal1 over a grounded plane (about 160 aF/um a node) and
    # the div2 clock input behind its coupling MIM
    variable route_allowance 8e-15
    variable prescaler_allowance 4e-15
    # the hold nodes settle to 1% (5 tau) within a quarter of the start-up
    # row, and average over at least 50 periods at 2.34 GHz
    variable settle_share 0.25
    variable ripple_periods 50
    variable span_lsb 1.5
    variable srf_factor 2.1
    # cap_cmim of the kit: 1.5 fF/um2 (wcs 1.1x, bcs 0.9x) and 40 aF/um of edge
    variable mim_area {typ 1.5e-15 wcs 1.65e-15 bcs 1.35e-15}
    variable mim_edge 40e-18
}

proc size::mim {side corner} {
    variable mim_area
    variable mim_edge
    return [expr {[dict get $mim_area [dict get [corner $corner] cap]] * $side * $side + $mim_edge * 4.0 * $side}]
}

# Tank loss cases at a corner with L at scale: the code and VCTRL of most
# loss, and code 15 with the VCTRL of the lowest frequency (the varactor's
# largest C).
proc size::tank_cases {inputs corner scale} {
    set primitive [dict get $inputs primitives $corner]
    set loss [dict get $inputs varactor_loss $corner]
    set temp [dict get [corner $corner] temp]
    set g_l [dict get $inputs spiral $scale $temp g_l]
    set vdd [dict get [corner $corner] vdd]
    set points [llength $loss]
    set bank_g [dict get $primitive bank_g]
    set code [argmax $bank_g]
    set worst [argmax $loss]
    set lowest [argmax [dict get $primitive var_c]]
    set cases {}
    foreach {name c v} [list most_loss $code $worst code15_low 15 $lowest] {
        dict set cases $name [dict create g_l $g_l g_bank [lindex $bank_g $c] code $c \
            g_var [lindex $loss $v] vctrl [expr {$vdd * $v / ($points - 1.0)}] vdd $vdd]
    }
    return $cases
}

proc size::tank_loss {case op} {
    dict with case {}
    return [expr {$g_l + $g_bank + $g_var + ([dict get $op nmos gds] + [dict get $op pmos gds]) / 2.0}]
}

# Differential capacitance of the core at an operating point: both pairs and
# both detectors (devices and wiring per finger of the extracted pairs).
proc size::core_capacitance {inputs corner op sizes} {
    set devices [dict get $inputs devices $corner]
    set wiring [dict get $inputs primitives wiring]
    set pairs [expr {[pair_capacitance [dict get $op nmos]] + [pair_capacitance [dict get $op pmos]]
        + [dict get $sizes pair_n nf] * [dict get $wiring pair_n] + [dict get $sizes pair_p nf] * [dict get $wiring pair_p]}]
    set cm [dict get $op cm]
    set vb2 [dict get $op fwd_n]
    set vb1 [expr {[dict get $op vt] - [dict get $op fwd_p]}]
    set detectors 0.0
    foreach {cell device wire vgs} [list det_n nmos pair_n [expr {$cm - $vb2}] det_p pmos pair_p [expr {$vb1 - $cm}]] {
        set nf [dict get $sizes $cell nf]
        set values [at $devices $device [expr {max(0.0, $vgs)}] 0.0]
        set detectors [expr {$detectors + $nf * [pair_capacitance $values] + $nf * [dict get $wiring $wire]}]
    }
    return [list $pairs $detectors]
}

proc size::amplitude_check {corner state vpp_min margin} {
    dict with state {}
    return [result amplitude $corner $vpp >= [expr {$vpp_min * $margin}] Vpp \
        [format "core %.1f uA at VB2 %.3f V and VT - VB1 %.3f V, R %.0f ohm at the worst tank case; %.2f Vpp times %.2f" \
            [expr {[dict get $op core] * 1e6}] $fwd_n $fwd_p [expr {1.0 / $g_p}] $vpp_min $margin]]
}

# Forward bias of each pair's source junctions in steady oscillation: where
# the detectors hold it or where the power-up bias holds it, whichever is
# larger, with the ripple of VT on the PMOS side.
proc size::forward_checks {state powerup_n powerup_p limits ripple} {
    set out {}
    lappend out [result body_fwd_n ss_hot [expr {max($powerup_n, [dict get $state fwd_n])}] \
        <= [limit $limits body_fwd_n max] V \
        [format "detectors at the lower peak %.3f V (%.3f Vpp), power-up bias %.3f V" \
            [dict get $state fwd_n] [dict get $state vpp] $powerup_n]]
    lappend out [result body_fwd_p ss_hot [expr {max($powerup_p, [dict get $state fwd_p]) + $ripple}] \
        <= [limit $limits body_fwd_p max] V \
        [format "detectors at the upper peak %.3f V, power-up bias %.3f V, VT ripple %.3f V" \
            [dict get $state fwd_p] $powerup_p $ripple]]
    return $out
}

# The fixed capacitance under what tunes the spiral to 2.53 GHz at 1.1 L, the
# most under what tunes it to 2.34 GHz at 0.9 L, and the varactor's span
# against the bank's LSB, at one corner.
proc size::budget_checks {corner primitive pairs detectors c_high c_low} {
    variable route_allowance
    variable prescaler_allowance
    variable span_lsb
    set others [expr {$route_allowance + $prescaler_allowance}]
    set bank_0 [lindex [dict get $primitive bank_c] 0]
    set bank_15 [lindex [dict get $primitive bank_c] 15]
    set c_min [dict get $primitive c_min]
    set c_max [dict get $primitive c_max]
    set fixed [expr {$bank_0 + $c_min + $pairs + $detectors + $others}]
    set top [expr {$bank_15 + $c_max + $pairs + $detectors + $others}]
    set core [format "pairs %.1f, detectors %.1f, routes %.1f, prescaler %.1f fF" [expr {$pairs * 1e15}] \
        [expr {$detectors * 1e15}] [expr {$route_allowance * 1e15}] [expr {$prescaler_allowance * 1e15}]]
    set out {}
    lappend out [result budget_high $corner [expr {$fixed * 1e15}] <= [expr {$c_high * 1e15}] fF \
        [format "bank at code 0 %.1f, varactor at its least %.1f, %s; for 2.53 GHz at 1.1 L" \
            [expr {$bank_0 * 1e15}] [expr {$c_min * 1e15}] $core]]
    lappend out [result budget_low $corner [expr {$top * 1e15}] >= [expr {$c_low * 1e15}] fF \
        [format "bank at code 15 %.1f, varactor at its most %.1f, %s; for 2.34 GHz at 0.9 L" \
            [expr {$bank_15 * 1e15}] [expr {$c_max * 1e15}] $core]]
    set lsb [expr {($bank_15 - $bank_0) / 15.0}]
    lappend out [result varactor_span $corner [expr {($c_max - $c_min) * 1e15}] >= [expr {$span_lsb * $lsb * 1e15}] fF \
        [format "varactor %.2f to %.2f fF, bank LSB %.2f fF, %.1f LSB" [expr {$c_min * 1e15}] \
            [expr {$c_max * 1e15}] [expr {$lsb * 1e15}] $span_lsb]]
    return $out
}

# The SRF rule at 1.1 L on the extracted spiral, at its lowest over
# temperature: figures is {temp {srf ..} ...}.
proc size::srf_check {figures} {
    variable srf_factor
    variable band
    set lowest ""
    dict for {temp values} $figures {
        set srf [dict get $values srf]
        if {$lowest eq "" || $srf < $lowest} {
            lassign [list $srf $temp] lowest cold
        }
    }
    return [result spiral_srf "$cold C" [expr {$lowest / 1e9}] >= [expr {$srf_factor * [lindex $band 1] / 1e9}] GHz \
        [format "extracted spiral with the model at 1.1 L, lowest of [join [dict keys $figures] {, }] C; %.1f x %.2f GHz" \
            $srf_factor [expr {[lindex $band 1] / 1e9}]]]
}

# Checks of one set of sizes, in the order printed. parts is all or a list
# of eq6, steady, current, detectors, budget and spiral.
proc size::evaluate {inputs sizes {parts all}} {
    variable eq6_margin
    variable amplitude_margin
    variable vt_ripple
    variable vco_corners
    if {$parts eq "all"} {
        set parts {eq6 steady current detectors budget spiral}
    }
    set limits [dict get $inputs limits]
    set nf_n [dict get $sizes pair_n nf]
    set nf_p [dict get $sizes pair_p nf]
    set results {}

    # OPERATING POINTS AT POWER-UP
    set ops {}
    if {"eq6" in $parts || "budget" in $parts} {
        foreach corner $vco_corners {
            dict set ops $corner [operating_point [dict get $inputs devices $corner] \
                [dict get $inputs corebias $corner] $nf_n $nf_p powerup]
        }
    }

    # START-UP, EQ. 6, L AT 0.9 OF THE MODEL
    if {"eq6" in $parts} {
        foreach corner {ss_hot ss_cold} {
            dict for {case tank} [tank_cases $inputs $corner 0.9] {
                lappend results [eq6 $corner $case [dict get $ops $corner] $tank $eq6_margin]
            }
        }
    }

    # AMPLITUDE AND FORWARD BIAS IN STEADY OSCILLATION
    if {"steady" in $parts} {
        foreach corner {ss_hot ss_cold} {
            dict set states $corner [steady $inputs $sizes $corner]
            lappend results [amplitude_check $corner [dict get $states $corner] \
                [limit $limits amplitude min] $amplitude_margin]
        }
        set state [dict get $states ss_hot]
        set corebias [dict get $inputs corebias ss_hot]
        set vt [dict get $state op vt]
        lappend results {*}[forward_checks $state [along $corebias vb2 $vt] \
            [expr {$vt - [along $corebias vb1 $vt]}] $limits $vt_ripple]
    }

    # CURRENT, HEAD SOURCE WITH THE REFERENCE BRANCH, LARGEST OVER VT
    if {"current" in $parts} {
        foreach corner {ff_cold ff_hot} {
            lappend results [current_check $inputs $corner]
        }
    }

    # DETECTOR TIME CONSTANTS
    if {"detectors" in $parts} {
        lappend results {*}[hold_checks $inputs $sizes]
    }

    # TANK CAPACITANCE BUDGET
    if {"budget" in $parts} {
        foreach corner $vco_corners {
            set temp [dict get [corner $corner] temp]
            lassign [core_capacitance $inputs $corner [dict get $ops $corner] $sizes] pairs detectors
            lappend results {*}[budget_checks $corner [dict get $inputs primitives $corner] $pairs $detectors \
                [dict get $inputs spiral 1.1 $temp c_ext_high] [dict get $inputs spiral 0.9 $temp c_ext_low]]
        }
    }

    # SPIRAL SRF AT 1.1 L ON THE EXTRACTED NETLIST
    if {"spiral" in $parts} {
        lappend results [srf_check [dict get $inputs spiral 1.1]]
    }
    return $results
}

# The supply current of the head source with its reference branch, largest
# over the whole VT sweep: it falls as VT rises, and the core in oscillation
# pulls VT below its DC point.
proc size::current_check {inputs corner} {
    set corebias [dict get $inputs corebias $corner]
    set supply [dict get $corebias supply]
    set worst [argmax $supply]
    return [result core_current $corner [expr {[lindex $supply $worst] * 1e6}] \
        <= [limit [dict get $inputs limits] core_current max] uA \
        [format "at VT %.3f V, %.1f uA of it in the reference branch, R_B %.0f ohm" \
            [lindex [dict get $corebias vt] $worst] \
            [expr {([lindex $supply $worst] - [lindex [dict get $corebias head] $worst]) * 1e6}] \
            [dict get $corebias rb]]]
}

# Time constant of each hold node through its bias network, at every corner:
# the slowest must settle within the share of the start-up row, the fastest
# must still average over the periods asked.
proc size::hold_checks {inputs sizes} {
    variable vco_corners
    variable settle_share
    variable ripple_periods
    variable band
    set startup [limit [dict get $inputs limits] startup max]
    set period [expr {1e9 / [lindex $band 0]}]
    set results {}
    foreach {node side resistors} {VB2 c2 {r1 r2} VB1 c1 {r3 r4}} {
        set slow 0.0
        set fast 1e99
        foreach corner $vco_corners {
            set corebias [dict get $inputs corebias $corner]
            lassign [lmap r $resistors {dict get $corebias $r}] ra rb
            set tau [expr {[mim [dict get $sizes hold $side] $corner] * $ra * $rb / ($ra + $rb) * 1e9}]
            if {$tau > $slow} {
                lassign [list $tau $corner] slow slow_corner
            }
            if {$tau < $fast} {
                lassign [list $tau $corner] fast fast_corner
            }
        }
        set what [format "%s of %.2f um through R%s || R%s" [string toupper $side] [dict get $sizes hold $side] \
            [string index [lindex $resistors 0] 1] [string index [lindex $resistors 1] 1]]
        lappend results [result settle_$node $slow_corner [expr {5.0 * $slow}] <= [expr {$settle_share * $startup * 1e3}] ns \
            [format "5 tau, tau %.1f ns, %s; %.2f of the start-up row" $slow $what $settle_share]]
        lappend results [result ripple_$node $fast_corner $fast >= [expr {$ripple_periods * $period}] ns \
            [format "tau, %s; %d periods at 2.34 GHz" $what $ripple_periods]]
    }
    return $results
}

# INPUTS
# The kit's sweeps of every corner into work, the head source of the sizes
# given, the extracted spiral and the primitives' figures.
proc size::devices_all {varactor work} {
    variable corners
    set out {}
    dict for {corner setting} $corners {
        set dir [file join $work devices $corner]
        device_run $corner $varactor $dir
        dict set out $corner [device_table $dir]
    }
    return $out
}

proc size::corebias_all {sizes subcircuit work {which ""}} {
    variable corners
    set out {}
    dict for {corner setting} $corners {
        if {$which ne "" && $corner ni $which} continue
        set dir [file join $work corebias $corner]
        corebias_run $corner $sizes $subcircuit $dir
        dict set out $corner [corebias_table $dir [dict get $setting vdd]]
    }
    return $out
}

# CHOICES
namespace eval size {
    # detectors: the smallest cross-coupled pair that pair.tcl draws with
    # whole fingers, one row of ABBA
    variable detector {det_n {type nmos w 1.0 l 0.13 nf 2 rows 1} det_p {type pmos w 1.0 l 0.13 nf 2 rows 1}}
    # pair candidates of 1 um fingers: pair_n keeps an odd number of
    # fingers a unit, so that its schematic's off dummies stay, pair_p an
    # even number, with none
    variable pair_n_fingers {4 8 12 20 24 28 36 40}
    variable pair_p_fingers {8 16 24 32 40 48}
    variable rb_grid {10.0 40.0 0.1}
    variable hold_grid {5.0 60.0 0.5}
}

# Rows of a pair candidate: 2 or 4, whichever gives fingers a unit of the
# parity its schematic holds.
proc size::rows {nf parity} {
    foreach rows {2 4} {
        if {$nf % (2 * $rows)} continue
        set unit [expr {$nf / (2 * $rows)}]
        if {($unit % 2 == 1) == ($parity eq "odd")} {
            return $rows
        }
    }
    return ""
}

# Candidates as {nf_n rows_n nf_p rows_p}.
proc size::candidates {} {
    variable pair_n_fingers
    variable pair_p_fingers
    set out {}
    foreach nf_n $pair_n_fingers {
        foreach nf_p $pair_p_fingers {
            set rows_n [rows $nf_n odd]
            set rows_p [rows $nf_p even]
            if {$rows_n eq "" || $rows_p eq ""} {
                error "no row count draws $nf_n and $nf_p fingers with the units their schematics hold"
            }
            lappend out [list $nf_n $rows_n $nf_p $rows_p]
        }
    }
    return $out
}

# Smallest total width first, then the narrower NMOS pair.
proc size::order {candidates} {
    return [lsort -command {apply {{a b} {
        set wa [expr {[lindex $a 0] + [lindex $a 2]}]
        set wb [expr {[lindex $b 0] + [lindex $b 2]}]
        if {$wa != $wb} {
            return [expr {$wa < $wb ? -1 : 1}]
        }
        return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : [lindex $a 0] > [lindex $b 0]}]
    }}} $candidates]
}

proc size::with_pairs {sizes candidate} {
    lassign $candidate nf_n rows_n nf_p rows_p
    dict set sizes pair_n nf $nf_n
    dict set sizes pair_n rows $rows_n
    dict set sizes pair_p nf $nf_p
    dict set sizes pair_p rows $rows_p
    return $sizes
}

proc size::failed {results} {
    return [lmap r $results {expr {[dict get $r ok] ? [continue] : $r}}]
}

# The smallest candidate whose checks all pass, as {candidate results}, or
# {"" {candidate results ...}} when none does.
proc size::first_passing {candidates sizes check} {
    set tried {}
    foreach candidate [order $candidates] {
        set results [{*}$check [with_pairs $sizes $candidate]]
        if {[llength [failed $results]] == 0} {
            return [list $candidate $results]
        }
        lappend tried $candidate $results
    }
    return [list "" $tried]
}

# The shortest R_B on its grid whose head source keeps the current row at
# ff_cold and FF 1.32 V 125 C; the current falls as R_B grows.
proc size::choose_rb {sizes subcircuit work limits} {
    variable rb_grid
    lassign $rb_grid lo hi step
    set check {{sizes subcircuit work limits length} {
        dict set sizes corebias rb_l $length
        set corebias [size::corebias_all $sizes $subcircuit $work {ff_cold ff_hot}]
        set inputs [dict create corebias $corebias limits $limits]
        return [size::failed [lmap corner {ff_cold ff_hot} {size::current_check $inputs $corner}]]
    }}
    set top [expr {int(round(($hi - $lo) / $step))}]
    if {[llength [apply $check $sizes $subcircuit $work $limits $hi]]} {
        error "the head source exceeds the current row even with R_B bars of $hi um"
    }
    set low 0
    set high $top
    while {$high > $low} {
        set mid [expr {($low + $high) / 2}]
        if {[llength [apply $check $sizes $subcircuit $work $limits [expr {$lo + $mid * $step}]]]} {
            set low [expr {$mid + 1}]
        } else {
            set high $mid
        }
    }
    return [format %.1f [expr {$lo + $low * $step}]]
}

# The largest hold capacitor side on its grid whose node settles in time at
# every corner.
proc size::choose_hold {inputs sizes} {
    variable hold_grid
    lassign $hold_grid lo hi step
    set best ""
    for {set side $lo} {$side <= $hi + 1e-9} {set side [expr {$side + $step}]} {
        dict set sizes hold [dict create c1 $side c2 $side]
        set settle [lmap r [hold_checks $inputs $sizes] {
            expr {[string match settle_* [dict get $r check]] ? $r : [continue]}
        }]
        if {[llength [failed $settle]]} break
        set best $side
    }
    if {$best eq ""} {
        error "no hold capacitor of $lo um or more settles within the start-up share"
    }
    return $best
}

# OUTPUT
proc size::line {r} {
    set mark [expr {[dict get $r ok] ? "pass" : "FAIL"}]
    set unit [dict get $r unit]
    return [format "%s %-18s %-8s %10.6g %s %-8.6g %-4s %s" $mark [dict get $r check] [dict get $r corner] \
        [dict get $r value] [dict get $r relation] [dict get $r bound] $unit [dict get $r text]]
}

proc size::sizes_text {sizes command} {
    set lines [list "# generated by $command; do not edit, run it again" "set sizes \{"]
    dict for {cell size} $sizes {
        lappend lines "    $cell \{$size\}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Eqs. 7 to 10 at one corner: the model's spiral at 0.9 L beside the
# extracted one, and the varactor and bank at the case of most loss.
proc size::tank_text {inputs sizes corner} {
    variable f0
    set temp [dict get [corner $corner] temp]
    set spiral [dict get $sizes spiral]
    set model [inductor::build [dict get $spiral n] [dict get $spiral w] [dict get $spiral s] [dict get $spiral d_out]]
    set model [dict replace $model l [expr {0.9 * [dict get $model l]}]]
    set figures [inductor::figures $model $f0 $temp]
    set case [dict get [tank_cases $inputs $corner 0.9] most_loss]
    set points [llength [dict get $inputs varactor_loss $corner]]
    set index [expr {int(round([dict get $case vctrl] / [dict get $case vdd] * ($points - 1)))}]
    set c_v [lindex [dict get $inputs primitives $corner var_c] $index]
    set omega [expr {2.0 * acos(-1.0) * $f0}]
    return [format "  %s: L_eff %.2f nH, R %.2f ohm, Q_L %.2f (Eq. 10), R_p %.0f ohm (Eq. 9), g_L %.1f uS (Eq. 8), extracted g_L %.1f uS;\
 varactor %.2f fF at VCTRL %.3f V, Q %.2f, g_v %.1f uS (Eq. 7); bank code %d, %.1f uS" \
        $corner [expr {[dict get $figures l_eff] * 1e9}] [dict get $figures r_eff] [dict get $figures q] \
        [dict get $figures r_p] [expr {[dict get $figures g_l] * 1e6}] [expr {[dict get $case g_l] * 1e6}] \
        [expr {$c_v * 1e15}] [dict get $case vctrl] [expr {$omega * $c_v / [dict get $case g_var]}] \
        [expr {[dict get $case g_var] * 1e6}] [dict get $case code] [expr {[dict get $case g_bank] * 1e6}]]
}

# A table of candidates and what each fails.
proc size::summary {tried} {
    set lines {}
    foreach {candidate results} $tried {
        lassign $candidate nf_n rows_n nf_p rows_p
        set ratios [lmap r $results {
            expr {[string match eq6_most_loss [dict get $r check]] ? "[dict get $r corner] [format %.3f [dict get $r value]]" : [continue]}
        }]
        set failing [lsort -unique [lmap r [failed $results] {dict get $r check}]]
        lappend lines [format "  %2d/%-2d um: Eq. 6 %s; fails %s" $nf_n $nf_p [join $ratios {, }] \
            [expr {[llength $failing] ? [join $failing {, }] : "nothing"}]]
    }
    return [join $lines \n]
}

# MAIN
proc size::main {argv} {
    variable root
    variable vco_corners
    variable detector
    set options [dict create -out [file join $root sizing] -work [file join $root build sizing] \
        -sizes [file join $root sizing sizes.tcl] -primitives [file join $root sizing primitives.txt] \
        -limits [file join $root signoff vco.limits.toml] -spiral [file join $root build extract spiral.spice] \
        -corebias [file join $root build netlist corebias.spice]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    set command "tclsh sizing/size.tcl"

    # INPUTS
    namespace eval :: [list source ${-sizes}]
    set sizes $::sizes
    foreach cell {pair_n pair_p swcap bank4 varactor spiral corebias} {
        if {![dict exists $sizes $cell]} {
            error "${-sizes} has no entry for $cell"
        }
    }
    set limits [limits ${-limits}]
    set inputs [dict create limits $limits primitives [primitives ${-primitives}]]
    dict set inputs devices [devices_all [dict get $sizes varactor] ${-work}]
    dict set inputs spiral [spiral_figures $sizes ${-spiral} [file join ${-work} spiral]]
    set subcircuit [corebias_subcircuit ${-corebias}]
    dict set sizes corebias rb_l [choose_rb $sizes $subcircuit ${-work} $limits]
    dict set inputs corebias [corebias_all $sizes $subcircuit ${-work}]
    foreach corner $vco_corners {
        dict set inputs varactor_loss $corner [varactor_loss [dict get $inputs primitives $corner] \
            [dict get $inputs devices $corner]]
    }
    set sizes [dict merge $sizes $detector]
    dict set sizes hold [dict create c1 0 c2 0]
    set side [choose_hold $inputs $sizes]
    dict set sizes hold [dict create c1 $side c2 $side]

    puts "spiral, extracted with the model (g_L at 2.44 GHz; C for 2.34 and 2.53 GHz):"
    dict for {scale temps} [dict get $inputs spiral] {
        dict for {temp figures} $temps {
            puts [format "  %.1f L, %4d C: g_L %.1f uS, C %.1f and %.1f fF, SRF %.4f GHz" $scale $temp \
                [expr {[dict get $figures g_l] * 1e6}] [expr {[dict get $figures c_ext_low] * 1e15}] \
                [expr {[dict get $figures c_ext_high] * 1e15}] [expr {[dict get $figures srf] / 1e9}]]
        }
    }
    puts "R_B: [dict get $sizes corebias rb_nx] bars of [dict get $sizes corebias rb_l] um; hold capacitors: $side um square"
    puts "tank at the start-up corners, L at 0.9 of the model:"
    foreach corner {ss_hot ss_cold} {
        puts [tank_text $inputs $sizes $corner]
    }

    # PAIRS, SMALLEST FIRST
    set check [list apply {{inputs sizes} {
        set results [size::evaluate $inputs $sizes {eq6 budget}]
        if {[llength [size::failed $results]]} {
            return $results
        }
        return [size::evaluate $inputs $sizes]
    }} $inputs]
    lassign [first_passing [candidates] $sizes $check] chosen tried
    if {$chosen eq ""} {
        puts "candidates, Eq. 6 at the code and VCTRL of most loss:"
        puts [summary $tried]
        # the narrowest core that starts and the widest that fits the tank
        set starts ""
        set fits ""
        foreach {candidate results} $tried {
            set failing [lmap r [failed $results] {dict get $r check}]
            if {$starts eq "" && [lsearch -glob $failing eq6_*] < 0} {
                set starts $candidate
            }
            if {[lsearch -glob $failing budget_*] < 0} {
                set fits $candidate
            }
        }
        set messages {}
        foreach candidate [list $starts $fits] what {{narrowest that starts} {widest that fits the tank}} {
            if {$candidate eq ""} {
                lappend messages "no candidate is the $what"
                continue
            }
            set results [evaluate $inputs [with_pairs $sizes $candidate]]
            set name "[lindex $candidate 0]/[lindex $candidate 2] um"
            puts "checks of the $what, $name:"
            foreach r $results {
                puts [line $r]
            }
            lappend messages "$name, the $what, fails [join [lsort -unique [lmap r [failed $results] {dict get $r check}]] {, }]"
        }
        error "no pair size passes every check: [join $messages {; }]"
    }
    set sizes [with_pairs $sizes $chosen]
    puts "pairs: pair_n [lindex $chosen 0] x 1 um in [lindex $chosen 1] rows, pair_p [lindex $chosen 2] x 1 um in [lindex $chosen 3] rows"
    foreach r $tried {
        puts [line $r]
    }

    # WRITE
    file mkdir ${-out}
    write [file join ${-out} sizes.tcl] [sizes_text $sizes $command]
    write [file join ${-out} sizes.spice] [join [params::lines $sizes] \n]\n
    puts "wrote [file join ${-out} sizes.tcl] and sizes.spice"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
