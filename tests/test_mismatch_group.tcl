source [file join [file dirname [info script]] .. scripts mismatch_group.tcl]

set cases [file join [file dirname [info script]] cases]
proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set known [read_case $cases/mismatch_known.spice]

# Devices that keep their mismatch in a held copy, read without the script's own parser: kit
# devices whose statement has no mm_ok=0 ahead of its comment.
proc kept_devices {text} {
    set statements {}
    set subckt ""
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt [string tolower $name]
        } elseif {[string index $line 0] eq "+"} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } elseif {[regexp -nocase {^x} $line]} {
            lappend statements [list $subckt $line]
        }
    }
    set kept {}
    foreach statement $statements {
        lassign $statement subckt line
        set model [string tolower [lindex [lmap word $line {expr {[string match *=* $word] ? [continue] : $word}}] end]]
        if {$model ni {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos rppd npn13g2 cap_cmim}} continue
        if {![regexp {mm_ok=0} $line]} {
            lappend kept $subckt.[string tolower [lindex $line 0]]
        }
    }
    return [lsort $kept]
}

proc held {text group} {
    return [lindex [mismatch_group::hold $text $group] 0]
}

# KNOWN NETLIST, EACH GROUP
set expected {
    junctions {mt_ptat_core.x7 mt_ptat_core.xqa}
    resistors {mt_bias.xr1 mt_comp.xrz mt_integrator.xrn1 mt_ptat_core.x2 mt_vbe_conv.xr1}
    copies {mt_integrator.xkp mt_integrator.xmp mt_integrator.xnc mt_integrator.xnk mt_integrator.xnm
        mt_integrator.xno mt_vbe_conv.xkd mt_vbe_conv.xko mt_vbe_conv.xmd mt_vbe_conv.xmo}
    otas {mt_ota.xm1 mt_ota.xml1}
    core {mt_ptat_core.x0 mt_ptat_core.x1}
    comparator {mt_comparator.xm1 mt_integrator.xdp1 mt_integrator.xsp_c mt_lvldn.xnb mt_lvlup.xna}
    rest {mt_bias.xmref mt_comp.xcc mt_comparator.xcr mt_integrator.xc mt_startup.xmi mt_vbe_conv.xmf}
}
dict for {group devices} $expected {
    same group_${group}_keeps_exactly_its_devices {kept_devices [held $known $group]} [lsort $devices]
}
same groups_in_order {dict keys $expected} $mismatch_group::names
same group_counts {mismatch_group::counts [mismatch_group::devices $known]} \
    {junctions 2 resistors 5 copies 10 otas 2 core 2 comparator 5 rest 6}
same held_copy_keeps_lines {llength [split [held $known core] \n]} [llength [split $known \n]]
same held_replaces_given_setting {regexp -all {mm_ok=1} [held $known core]} 0
same held_sets_once {regexp -all -line {^xmo .*mm_ok=0$} [held $known core]} 1
same held_before_comment {regexp -all -line {^\+ w=4u l=0.5u mm_ok=0 ; wins} [held $known core]} 1
same held_own_group_untouched {regexp -all -line {^\+ w=4u l=0.5u ; wins} [held $known comparator]} 1
same held_hierarchy_untouched {regexp -all -line {^xa .* mt_ota$} [held $known core]} 1

# GROUPS THAT SELECT NOTHING
fails no_junction {mismatch_group::hold [regsub -all -line -nocase {^.*npn13g2.*$} $known ""] resistors} {junctions holds no device}
fails no_ota_mos {mismatch_group::devices [regsub -all -line {^x(m1|ml1) .*$} $known ""]} {otas holds no device}
fails copy_renamed {mismatch_group::devices [string map {"xnc nd" "xnx nd"} $known]} {mt_integrator has 0 MOS named xnc}
fails cell_missing {mismatch_group::devices [string map {mt_lvldn mt_other} $known]} {no mt_lvldn}
fails unknown_group {mismatch_group::hold $known mirrors} {no group mirrors}

# GARBLED NETLISTS
fails garbled_open_subckt {mismatch_group::devices [read_case $cases/mismatch_garbled.spice]} {inside mt_ptat_core}
fails garbled_no_ends {mismatch_group::devices [string map {".ends mt_pair" ""} $known]} {mt_pair has no .ends}
fails garbled_stray_ends {mismatch_group::devices ".ends\n$known"} {ends no subcircuit}
fails garbled_short_instance {mismatch_group::devices [string map {"xmi vdda en vtriple vss" "xmi"} $known]} {without nodes}
fails garbled_unknown_device {mismatch_group::devices [string map {"vss sg13_lv_nmos" "vss sg13_lv_nfet"} $known]} {sg13_lv_nfet}
fails garbled_primitive {mismatch_group::devices [string map {"Cw0 a0 gp" "M9 a0 gp a0 a0 nmos\nCw0 a0 gp"} $known]} {primitive}
fails garbled_include {mismatch_group::devices ".include other.spice\n$known"} {another file}
fails garbled_outside {mismatch_group::devices "xq a b c d npn13G2\n$known"} {outside every subcircuit}
fails garbled_empty {mismatch_group::devices ""} {no mt_ptat_core}
