# Agreement of the transients at cheaper simulator settings with the header's own, and the setting
# that each run then takes.

namespace eval tolerance {
    # A conversion agrees where its corrected reading lies within this of the header's
    variable reading_c 0.01
    # and its counted X, the mean of the states' N_d/N_c, within one tick of a state.
    variable states 4
    # The supply bench's VDDA current
    variable vdda_pct 0.2
    # The model's trimmed precise-mode errors of the part without mismatch, at every temperature
    variable precise_c 0.05
    # Candidate settings of each kind of run, loosest first
    variable candidates {
        conversion {klu_1e-3 klu klu_gmin gmin}
        supply {klu}
        steering {klu_1e-3 reltol_1e-3 klu_3e-4 reltol_3e-4 klu}
    }
    # A lower gmin perturbs the step sequence of a run that stopped on its time step in the single
    # junction QB, and such runs went on. These candidates run only where the plain setting stopped.
    variable perturbed {
        klu klu_gmin
        header gmin
    }
}

# One tick of the shortest charge phase over the four states, as a share of X
proc tolerance::tick_of_x {cycle} {
    variable states
    if {[llength $cycle] != $states} {
        error "a counted cycle of [llength $cycle] states, expected $states"
    }
    set least ""
    foreach record $cycle {
        lassign $record time state charge discharge
        if {![string is integer -strict $charge] || $charge <= 0} {
            error "state $state has no charge count: $record"
        }
        if {$least eq "" || $charge < $least} {
            set least $charge
        }
    }
    return [expr {1.0 / ($states * $least)}]
}

proc tolerance::x_of {mu} {
    if {![string is double -strict $mu] || $mu <= 0.0 || $mu >= 1.0} {
        error "mu $mu is not between 0 and 1"
    }
    return [expr {$mu / (1.0 - $mu)}]
}

# Conversion at a cheaper setting against the header's. Each result has mu (counted), corrected mu
# and cycle (the header's bounds the tick). reading is a command prefix that takes mu. Returns the
# counted difference in ticks, the corrected reading's in C, and whether both lie within bounds.
proc tolerance::conversion {header cheaper reading} {
    variable reading_c
    set tick [tick_of_x [dict get $header cycle]]
    set ticks [expr {([x_of [dict get $cheaper mu]] - [x_of [dict get $header mu]]) / $tick}]
    set degrees [expr {[{*}$reading [dict get $cheaper corrected mu]] - [{*}$reading [dict get $header corrected mu]]}]
    # A hair of slack over one tick, for the rounding of MU to 16 bits
    set agrees [expr {abs($ticks) <= 1.0 + 1e-3 && abs($degrees) <= $reading_c}]
    return [dict create ticks $ticks reading_c $degrees agrees $agrees]
}

proc tolerance::supply {header_ua cheaper_ua} {
    variable vdda_pct
    foreach value [list $header_ua $cheaper_ua] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "a supply current of $value uA"
        }
    }
    set pct [expr {100.0 * ($cheaper_ua - $header_ua) / $header_ua}]
    return [dict create pct $pct agrees [expr {abs($pct) <= $vdda_pct}]]
}

# The model's trimmed errors over the same temperatures at both settings
proc tolerance::precise {header_errors cheaper_errors} {
    variable precise_c
    if {[llength $header_errors] != [llength $cheaper_errors] || [llength $header_errors] == 0} {
        error "[llength $header_errors] errors at the header's setting against [llength $cheaper_errors]"
    }
    set worst 0.0
    foreach a $header_errors b $cheaper_errors {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "an error is not a number: $a, $b"
        }
        set worst [expr {max($worst, abs($b - $a))}]
    }
    return [dict create worst_c $worst agrees [expr {$worst <= $precise_c}]]
}

# The first of the candidates, loosest first, that ran and agreed, or the header's own.
# verdicts is a dict by candidate of "agrees", "differs" or "stopped".
proc tolerance::choose {candidates verdicts} {
    foreach candidate $candidates {
        if {![dict exists $verdicts $candidate]} {
            error "no verdict for the setting $candidate"
        }
        set verdict [dict get $verdicts $candidate]
        if {$verdict ni {agrees differs stopped}} {
            error "the verdict of $candidate is $verdict"
        }
        if {$verdict eq "agrees"} {
            return $candidate
        }
    }
    return header
}

# RESULTS OF THE CORNERS
# Each corner's bench writes one row a run, a Tcl list of kind, corner, temperature, VDDA, setting,
# verdict (reference for the run that the others are judged against, the header's own or, where
# that stopped, reltol 5e-5; else agrees, differs or stopped) and a dict of figures.
proc tolerance::read_rows {path} {
    if {![file readable $path]} {
        error "the tolerance rows $path are missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 7
                || [lindex $line 5] ni {reference agrees differs stopped}
                || [catch {dict size [lindex $line 6]}]} {
            error "$path line $index is not understood: $line"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Lines of the chosen settings ("kind corner temperature vdda setting"). A conversion or the supply
# bench's conversion takes the loosest candidate that agreed at its own point. The steering runs
# take one setting everywhere, the loosest candidate that agreed at every corner. candidates is a
# dict by kind of the candidate settings, loosest first. Every run needs its reference row.
proc tolerance::chosen_lines {rows candidates} {
    set groups [dict create]
    foreach row $rows {
        lassign $row kind corner temperature vdda setting verdict
        if {![dict exists $candidates $kind]} {
            error "a row of the unknown kind $kind"
        }
        set key [list $kind $corner $temperature $vdda]
        if {[dict exists $groups $key $setting]} {
            error "two rows of $setting for $key"
        }
        if {$setting eq "header" && $verdict ni {reference stopped}
                || $setting ni {header reltol_5e-5} && $verdict eq "reference"} {
            error "the row of $setting for $key has the verdict $verdict"
        }
        dict set groups $key $setting $verdict
    }
    set lines {}
    set steering [dict create]
    foreach key [dict keys $groups] {
        set verdicts [dict get $groups $key]
        if {![dict exists $verdicts header]} {
            error "no run at the header's setting for $key"
        }
        set references [llength [lsearch -all [dict values $verdicts] reference]]
        if {$references != 1} {
            error "$references reference runs for $key"
        }
        set kind [lindex $key 0]
        foreach candidate [dict get $candidates $kind] {
            if {![dict exists $verdicts $candidate]} {
                dict set verdicts $candidate stopped
            }
        }
        if {$kind eq "steering"} {
            dict set steering [lindex $key 1] $verdicts
            continue
        }
        lappend lines [concat $key [choose [dict get $candidates $kind] $verdicts]]
    }
    if {[dict size $steering] > 0} {
        set everywhere [dict create]
        foreach candidate [dict get $candidates steering] {
            dict set everywhere $candidate agrees
            dict for {corner verdicts} $steering {
                if {[dict get $verdicts $candidate] ne "agrees"} {
                    dict set everywhere $candidate [dict get $verdicts $candidate]
                }
            }
        }
        set choice [choose [dict get $candidates steering] $everywhere]
        foreach corner [dict keys $steering] {
            lappend lines [list steering $corner - - $choice]
        }
    }
    return $lines
}

# TABLE
# One line a run, for doc/failures.md
proc tolerance::table {rows} {
    set lines [list "| run | corner | T (C) | VDDA (V) | setting | verdict | counted mu | corrected mu | ticks | reading moved (C) | CPU s | analysis s | timepoints |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row kind corner temperature vdda setting verdict figures
        set cells [list $kind $corner $temperature $vdda $setting $verdict]
        if {$verdict eq "stopped"} {
            lappend cells "stopped on its [dict get $figures cause]" "" "" "" "" "" ""
        } elseif {$kind eq "steering"} {
            set difference [expr {[dict exists $figures worst_difference_c] ? "[dict get $figures worst_difference_c] largest difference" : ""}]
            lappend cells "precise error [dict get $figures inacc_c] C at [dict get $figures inacc_at_c] C" "" "" $difference "" "" ""
        } elseif {$kind eq "supply"} {
            set difference [expr {[dict exists $figures pct] ? "[dict get $figures pct] %" : ""}]
            lappend cells "VDDA [dict get $figures vdda_ua] uA" "" "" $difference
            foreach name {cpu_s analysis_s timepoints} {
                lappend cells [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]
            }
        } else {
            foreach name {mu mu_corr ticks d_reading_c cpu_s analysis_s timepoints} form {%.6f %.7f %+.3f %+.4f %.1f %.1f %d} {
                if {[dict exists $figures $name]} {
                    lappend cells [format $form [dict get $figures $name]]
                } else {
                    lappend cells ""
                }
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# MAKE TOLERANCE
#   tclsh scripts/tolerance.tcl SETTINGS TABLE SOURCE ROWS...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/tolerance.tcl SETTINGS TABLE SOURCE ROWS..."
        exit 2
    }
    lassign $argv settings_path table_path source
    set rows {}
    foreach path [lrange $argv 3 end] {
        lappend rows {*}[tolerance::read_rows $path]
    }
    set lines [tolerance::chosen_lines $rows $tolerance::candidates]
    set channel [open $settings_path w]
    puts $channel "# Generated by scripts/tolerance.tcl (make tolerance) from $source. Do not edit by hand."
    puts $channel "# kind corner temperature vdda setting"
    foreach line $lines {
        puts $channel [join $line " "]
    }
    close $channel
    file mkdir [file dirname $table_path]
    set channel [open $table_path w]
    puts $channel [tolerance::table $rows]
    close $channel
    puts [tolerance::table $rows]
    puts "make tolerance: [llength $lines] chosen settings in $settings_path"
}
