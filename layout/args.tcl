namespace eval args {}

# Parse "-name value" pairs against a spec {name {kind min max} ...}.
# kind is real, int, word or text; a word's min holds its allowed values.
proc args::parse {spec argv} {
    if {[llength $argv] % 2} {
        error "arguments must come in -name value pairs: $argv"
    }
    set given [dict create]
    foreach {key value} $argv {
        set name [string trimleft $key -]
        if {![dict exists $spec $name]} {
            error "unknown argument -$name"
        }
        dict set given $name $value
    }

    set result [dict create]
    dict for {name rule} $spec {
        lassign $rule kind low high
        if {![dict exists $given $name]} {
            error "missing argument -$name"
        }
        set value [dict get $given $name]
        switch $kind {
            text {
                if {$value eq ""} {
                    error "argument -$name is empty"
                }
            }
            word {
                if {$value ni $low} {
                    error "argument -$name must be one of [join $low {, }], not '$value'"
                }
            }
            int {
                if {![string is integer -strict $value]} {
                    error "argument -$name must be a whole number, not '$value'"
                }
                args::range $name $value $low $high
            }
            real {
                if {![string is double -strict $value]} {
                    error "argument -$name must be a number, not '$value'"
                }
                args::range $name $value $low $high
            }
            default {
                error "bad spec kind $kind for -$name"
            }
        }
        dict set result $name $value
    }
    return $result
}

proc args::range {name value low high} {
    if {$low ne "" && $value < $low} {
        error "argument -$name is $value, below the least allowed $low"
    }
    if {$high ne "" && $value > $high} {
        error "argument -$name is $value, above the most allowed $high"
    }
}

# Report an error and leave Magic with a failing exit code.
proc args::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
