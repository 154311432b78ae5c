# Kit devices of a netlist sorted into mismatch groups, and a copy with mm_ok=0 outside one group.

namespace eval mismatch_group {
    variable names {junctions resistors copies otas core comparator rest}

    variable kinds {
        sg13_hv_nmos mos sg13_hv_pmos mos sg13_lv_nmos mos sg13_lv_pmos mos
        rppd resistor rsil resistor rhigh resistor
        npn13g2 junction npn13g2l junction npn13g2v junction
        npn13g2_5t junction npn13g2l_5t junction npn13g2v_5t junction
        cap_cmim capacitor cap_rfcmim capacitor
    }

    # Kit subcircuits that draw no mismatch
    variable plain {cparasitic rparasitic ptap1 ntap1}

    # The I_PTAT copy and both I_BE mirrors, by schematic instance name
    variable copies {
        mt_integrator {xmp xkp xnm xno xnk xnc}
        mt_vbe_conv {xmd xkd xmo xko}
    }

    # Cells that the groups name, which must all be in the netlist
    variable cells {mt_ptat_core mt_ota mt_vbe_conv mt_integrator mt_comparator mt_lvlup mt_lvldn}
}

# STATEMENTS
# Each statement of the netlist as a dict of its first and last line index and its words, with
# comments and continuation marks taken out.
proc mismatch_group::statements {lines} {
    set found {}
    set index -1
    foreach line $lines {
        incr index
        set text [string trim [lindex [split $line ";"] 0]]
        if {$text eq "" || [string index $text 0] eq "*"} continue
        if {[string index $text 0] eq "+"} {
            if {[llength $found] == 0} {
                error "line [expr {$index + 1}] continues nothing: $line"
            }
            set last [lindex $found end]
            dict set last last $index
            dict lappend last words {*}[regexp -all -inline {\S+} [string range $text 1 end]]
            lset found end $last
            continue
        }
        lappend found [dict create first $index last $index \
            words [regexp -all -inline {\S+} $text]]
    }
    return $found
}

# DEVICES
# Every kit device with mismatch as a dict of subckt, instance, model, kind, group and the line
# where its statement ends. A device in no group or in two, an empty group, a missing cell or
# copy, or a statement that cannot be read is an error.
proc mismatch_group::devices {text} {
    variable names
    variable kinds
    variable plain
    variable cells
    variable copies
    set lines [split $text \n]
    set statements [statements $lines]

    # Subcircuits defined here, and which statement lies in which
    set defined {}
    set subckt ""
    set placed {}
    foreach statement $statements {
        set words [dict get $statement words]
        set first [string tolower [lindex $words 0]]
        set line [expr {[dict get $statement first] + 1}]
        switch -- $first {
            .subckt {
                if {$subckt ne ""} {
                    error "line $line opens a subcircuit inside $subckt"
                }
                if {[llength $words] < 2} {
                    error "line $line names no subcircuit"
                }
                set subckt [string tolower [lindex $words 1]]
                if {$subckt in $defined} {
                    error "line $line defines $subckt a second time"
                }
                lappend defined $subckt
            }
            .ends {
                if {$subckt eq ""} {
                    error "line $line ends no subcircuit"
                }
                set subckt ""
            }
            .include - .inc - .lib {
                error "line $line reads another file, whose devices would go unseen"
            }
            default {
                dict set statement subckt $subckt
                lappend placed $statement
            }
        }
    }
    if {$subckt ne ""} {
        error "subcircuit $subckt has no .ends"
    }
    foreach cell $cells {
        if {$cell ni $defined} {
            error "the netlist has no $cell"
        }
    }

    set devices {}
    foreach statement $placed {
        set words [dict get $statement words]
        set line [expr {[dict get $statement first] + 1}]
        set letter [string tolower [string index [lindex $words 0] 0]]
        if {$letter in {m q d j}} {
            error "line $line is a primitive device, whose mismatch the kit's subcircuits would carry: [lindex $words 0]"
        }
        if {$letter ne "x"} continue
        set positional [lmap word $words {expr {[string first = $word] < 0 ? $word : [continue]}}]
        if {[llength $positional] < 3} {
            error "line $line is an instance without nodes or subcircuit: [join $words]"
        }
        set model [string tolower [lindex $positional end]]
        if {$model in $defined || $model in $plain} continue
        if {![dict exists $kinds $model]} {
            error "line $line calls $model, which is neither a kit device nor a subcircuit of the netlist"
        }
        set subckt [dict get $statement subckt]
        if {$subckt eq ""} {
            error "line $line places [lindex $words 0] outside every subcircuit"
        }
        set device [dict create subckt $subckt instance [string tolower [lindex $words 0]] model $model \
            kind [dict get $kinds $model] first [dict get $statement first] last [dict get $statement last]]
        set matches [lmap name $names {expr {[member $name $device] ? $name : [continue]}}]
        if {[llength $matches] != 1} {
            error "[dict get $device instance] ($model in $subckt) lies in [llength $matches] groups: $matches"
        }
        dict set device group [lindex $matches 0]
        lappend devices $device
    }

    # Each named copy once, and no group empty
    dict for {subckt instances} $copies {
        foreach instance $instances {
            set found [lmap device $devices {
                expr {[dict get $device subckt] eq $subckt && [dict get $device instance] eq $instance ? 1 : [continue]}
            }]
            if {[llength $found] != 1} {
                error "$subckt has [llength $found] MOS named $instance, the copies group needs one"
            }
        }
    }
    dict for {name count} [counts $devices] {
        if {$count == 0} {
            error "the group $name holds no device of the netlist"
        }
    }
    return $devices
}

# Whether a device lies in a group. Each group is written out on its own, so that devices tells
# an overlap or a gap between them.
proc mismatch_group::member {name device} {
    variable copies
    dict with device {}
    set copy [expr {[dict exists $copies $subckt] && $instance in [dict get $copies $subckt]}]
    set mos [expr {$kind eq "mos"}]
    switch -- $name {
        junctions {return [expr {$kind eq "junction"}]}
        resistors {return [expr {$kind eq "resistor"}]}
        copies {return [expr {$mos && $copy}]}
        otas {return [expr {$mos && $subckt in {mt_ota mt_comp}}]}
        core {return [expr {$mos && $subckt eq "mt_ptat_core"}]}
        comparator {
            return [expr {$mos && ($subckt in {mt_comparator mt_lvlup mt_lvldn}
                || $subckt eq "mt_integrator" && !$copy)}]
        }
        rest {
            set named {mt_ota mt_comp mt_ptat_core mt_comparator mt_lvlup mt_lvldn mt_integrator}
            return [expr {$kind eq "capacitor" || $mos && !$copy && $subckt ni $named}]
        }
    }
    error "there is no group $name"
}

proc mismatch_group::counts {devices} {
    variable names
    set counts [dict create]
    foreach name $names {
        dict set counts $name 0
    }
    foreach device $devices {
        dict incr counts [dict get $device group]
    }
    return $counts
}

# HELD COPY
# The netlist with mm_ok=0 on every device outside the group; returns the text and the devices.
# The setting goes before an inline comment, and replaces one that the statement gives.
proc mismatch_group::hold {text group} {
    variable names
    if {$group ni $names} {
        error "there is no group $group; the groups are: [join $names {, }]"
    }
    set devices [devices $text]
    set lines [split $text \n]
    foreach device $devices {
        if {[dict get $device group] eq $group} continue
        set last [dict get $device last]
        set given 0
        for {set index [dict get $device first]} {$index <= $last} {incr index} {
            set line [lindex $lines $index]
            if {[regsub -nocase {\mmm_ok\s*=\s*[^\s;]+} $line mm_ok=0 line]} {
                lset lines $index $line
                set given 1
            }
        }
        if {$given} continue
        set line [lindex $lines $last]
        set comment [string first ";" $line]
        if {$comment < 0} {
            set line "[string trimright $line] mm_ok=0"
        } else {
            set line "[string trimright [string range $line 0 [expr {$comment - 1}]]] mm_ok=0 [string range $line $comment end]"
        }
        lset lines $last $line
    }
    return [list [join $lines \n] $devices]
}
