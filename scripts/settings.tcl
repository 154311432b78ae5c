# Simulator settings of the transients, the setting that make tolerance chose for each run, and the
# fallback from a run that stopped.

namespace eval settings {
    # Lines added after the corner's header, whose own setting is gear, reltol 1e-4 and Sparse.
    variable lines {
        header {}
        klu {".option klu"}
        klu_3e-4 {".option klu" ".option reltol=3e-4"}
        klu_1e-3 {".option klu" ".option reltol=1e-3"}
        reltol_3e-4 {".option reltol=3e-4"}
        reltol_1e-3 {".option reltol=1e-3"}
        reltol_5e-5 {".option reltol=5e-5"}
        klu_gmin {".option klu" ".option gmin=1e-13"}
        gmin {".option gmin=1e-13"}
    }
    variable kinds {conversion supply steering}
}

proc settings::names {} {
    variable lines
    return [dict keys $lines]
}

proc settings::lines {name} {
    variable lines
    if {![dict exists $lines $name]} {
        error "no simulator setting $name (known: [join [dict keys $lines] {, }])"
    }
    return [dict get $lines $name]
}

# The header text with a setting's lines after it
proc settings::apply {header name} {
    set extra [settings::lines $name]
    if {[llength $extra] == 0} {
        return $header
    }
    return [join [concat [list $header] $extra] \n]
}

# A run that stopped on its time step or on a time reversal in the Icarus shim runs again at the
# header's setting, then at reltol 5e-5.
proc settings::fallback {first} {
    set chain [list $first]
    foreach name {header reltol_5e-5} {
        if {$name ni $chain} {
            lappend chain $name
        }
    }
    return $chain
}

# CHOSEN SETTINGS
# Lines "kind corner temperature vdda setting" written by make tolerance; "-" stands for a
# temperature or supply that the kind does not have. Returns a dict keyed by the first four words.
proc settings::read_chosen {path} {
    variable kinds
    if {![file readable $path]} {
        error "the chosen settings $path are missing: run make tolerance"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set chosen [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            error "$path line $index is not understood: $line"
        }
        lassign $words kind corner temperature vdda name
        if {$kind ni $kinds} {
            error "$path line $index has no known kind of run: $line"
        }
        foreach value [list $temperature $vdda] {
            if {$value ne "-" && ![string is double -strict $value]} {
                error "$path line $index has a bad number: $line"
            }
        }
        settings::lines $name
        set key [settings::key $kind $corner $temperature $vdda]
        if {[dict exists $chosen $key]} {
            error "$path line $index repeats $kind at $corner, $temperature C, $vdda V"
        }
        dict set chosen $key $name
    }
    return $chosen
}

proc settings::key {kind corner temperature vdda} {
    set numbers [lmap value [list $temperature $vdda] {
        expr {$value eq "-" ? "-" : [format %g $value]}
    }]
    return [list $kind $corner {*}$numbers]
}

# The chosen setting of one run, or the header's own where make tolerance chose none
proc settings::chosen {chosen kind corner {temperature -} {vdda -}} {
    set key [settings::key $kind $corner $temperature $vdda]
    if {[dict exists $chosen $key]} {
        return [dict get $chosen $key]
    }
    return header
}
