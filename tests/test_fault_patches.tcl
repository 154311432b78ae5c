# Every planted fault must still apply to the tree and change it, or its [[fault]] proves nothing.
set root [file normalize [file join [file dirname [info script]] ..]]
set faults [file join $root tests faults]

proc fault_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Removed and added lines of a patch, as a dict from each target path to {removed added}
proc fault_changed_lines {text} {
    set changes [dict create]
    set target ""
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+ b/(\S+)} $line -> target]} {
            dict set changes $target {{} {}}
        } elseif {$target eq "" || [regexp {^--- (a/|/dev/null)} $line]} {
            continue
        } elseif {[string match -* $line] || [string match +* $line]} {
            lassign [dict get $changes $target] removed added
            if {[string match -* $line]} {
                lappend removed [string range $line 1 end]
            } else {
                lappend added [string range $line 1 end]
            }
            dict set changes $target [list $removed $added]
        }
    }
    return $changes
}

# Once git apply --check has passed, the patched copy differs from the tree exactly when some
# target's added lines are not its removed lines.
proc fault_changes {text} {
    set changes [fault_changed_lines $text]
    if {[dict size $changes] == 0} {
        return "names no target file"
    }
    dict for {target lines} $changes {
        lassign $lines removed added
        if {$removed eq $added} {
            return "leaves $target as it is"
        }
    }
    return ""
}

set patches [lsort [glob -nocomplain -directory $faults *.patch]]
if {![file isdirectory $faults]} {
    harness::record fault_patches_found 0 "tests/faults is missing"
} elseif {[llength $patches] == 0} {
    harness::record fault_patches_found 0 "tests/faults holds no patch"
}

foreach patch $patches {
    set name fault_patch_[file rootname [file tail $patch]]
    if {[catch {exec git -C $root apply --check $patch 2>@1} message]} {
        harness::record $name 0 "git apply --check failed: $message"
        continue
    }
    set problem [fault_changes [fault_read $patch]]
    harness::record $name [expr {$problem eq ""}] $problem
}
