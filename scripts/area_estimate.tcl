# Device area of the blocks that are not drawn yet, from their netlists, for the datasheet's
# estimate of the macro's area. Prints one line a block and the total.
#   tclsh scripts/area_estimate.tcl cells/mt_afe.spice cells/*.spice

namespace eval area {
    # Footprint of each device: its drawn size plus a margin for contacts, wells and spacing
    variable mos_margin 1.0      ;# um added to each finger's W and to L
    variable resistor_margin 2.0 ;# um added to a bar's length for its heads, 1 um to its width
    variable cap_margin 1.0      ;# um added to each side of a MIM capacitor
}

proc area::value {text} {
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)(u|n)?$} $text -> number unit]} {
        error "size $text not understood"
    }
    return [expr {$unit eq "n" ? $number / 1000.0 : $number}]
}

# Device area of one subcircuit body in um², with {w} style parameters from defaults
proc area::devices {body defaults} {
    variable mos_margin
    variable resistor_margin
    variable cap_margin
    set total 0.0
    foreach line [split $body \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {![regexp -nocase {^x\S+\s+(.*)$} $line -> rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set sizes [dict create ng 1]
        set model ""
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                if {[regexp {^\{(\w+)\}$} $value -> name]} {
                    set value [dict get $defaults $name]
                }
                dict set sizes [string tolower $key] $value
            } elseif {$model eq "" && [regexp -nocase {^(sg13_hv_[np]mos|sg13_lv_[np]mos|rppd|cap_cmim)$} $word]} {
                set model [string tolower $word]
            }
        }
        if {$model eq ""} continue
        set w [value [dict get $sizes w]]
        set l [value [dict get $sizes l]]
        switch -glob $model {
            *mos {
                set fingers [dict get $sizes ng]
                set total [expr {$total + $fingers * ($w / $fingers + $mos_margin) * ($l + $mos_margin)}]
            }
            rppd { set total [expr {$total + ($w + 1.0) * ($l + $resistor_margin)}] }
            cap_cmim { set total [expr {$total + ($w + 2 * $cap_margin) * ($l + 2 * $cap_margin)}] }
        }
    }
    return $total
}

proc area::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Block instances in a body, each as {instance cell params}
proc area::instances {body blocks} {
    set found {}
    foreach line [split $body \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {![regexp -nocase {^(x\S+)\s+(.*)$} $line -> instance rest]} continue
        set params [dict create]
        set cell ""
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[dict exists $blocks $word]} {
                set cell $word
            }
        }
        if {$cell ne ""} {
            lappend found [list $instance $cell $params]
        }
    }
    return $found
}

# Prints every block below a body that holds devices, by its instance path, and returns their area.
# A level that only connects blocks (mt_loops) is walked through.
proc area::walk {body blocks prefix} {
    set total 0.0
    foreach item [instances $body $blocks] {
        lassign $item instance cell params
        if {$cell eq "mt_ptat_core"} continue
        lassign [dict get $blocks $cell] defaults inner
        set own [devices $inner [dict merge $defaults $params]]
        set below [walk $inner $blocks $prefix$instance.]
        if {$own > 0 || $below == 0} {
            puts [format "%-20s %-14s %8.0f um2" $prefix$instance $cell $own]
        }
        set total [expr {$total + $own + $below}]
    }
    return $total
}

set top [area::read_text [lindex $argv 0]]
set blocks [dict create]
foreach path [lrange $argv 1 end] {
    foreach {match name params body} [regexp -all -inline -nocase {\.subckt\s+(\w+)([^\n]*)\n(.*?)\.ends} [area::read_text $path]] {
        set defaults [dict create]
        foreach {all key value} [regexp -all -inline {(\w+)=(\S+)} $params] {
            dict set defaults $key $value
        }
        dict set blocks $name [list $defaults $body]
    }
}

# INSTANCES OF THE TOP LEVEL
set total [area::walk $top $blocks ""]
puts [format "total devices outside the PTAT core: %.0f um2" $total]
