namespace eval floor_cells {
    variable layout [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout]
}
foreach generator {corebias bank varactor} {
    source [file join $floor_cells::layout $generator.tcl]
}

# Each cell {generator name argv} built by its generator in this one session,
# each to DIR/NAME.gds.
proc floor_cells::write {dir cells} {
    foreach {generator name argv} $cells {
        if {$name in [cellname list allcells]} {
            error "a cell $name is drawn already in this session"
        }
        set argv [concat -name $name $argv -gds [file join $dir $name.gds]]
        switch $generator {
            pair {pair::build [pair::options $argv] $pair::cross}
            varactor {varactor::build [varactor::options $argv]}
            swcap {swcap::build [swcap::options $argv]}
            bank {bank::build {*}[bank::options $argv]}
            corebias {corebias::build [corebias::options $argv]}
            default {error "no generator $generator"}
        }
        puts "drawn $name"
    }
}
