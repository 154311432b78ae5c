set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts settings.tcl]

# LINES AND FALLBACK
same settings_header_adds_nothing {settings::apply "HEADER" header} "HEADER"
same settings_klu_loose {settings::apply "HEADER" klu_1e-3} "HEADER\n.option klu\n.option reltol=1e-3"
fails settings_unknown {settings::lines klu_1e-2} {no simulator setting klu_1e-2}
same settings_fallback_cheaper {settings::fallback klu_1e-3} {klu_1e-3 header reltol_5e-5}
same settings_fallback_header {settings::fallback header} {header reltol_5e-5}

# CHOSEN SETTINGS
set chosen [settings::read_chosen $cases/settings_known.txt]
same settings_chosen_cold {settings::chosen $chosen conversion tt -40 3.3} klu_1e-3
same settings_chosen_same_number {settings::chosen $chosen conversion tt -40.0 3.30} klu_1e-3
same settings_chosen_low_supply {settings::chosen $chosen conversion tt 27 3.0} klu
same settings_chosen_other_supply {settings::chosen $chosen conversion tt 27 3.6} header
same settings_chosen_other_corner {settings::chosen $chosen conversion ss_cold -40 3.3} header
same settings_chosen_steering {settings::chosen $chosen steering ss_cold} klu_3e-4
same settings_chosen_steering_elsewhere {settings::chosen $chosen steering tt} header
fails settings_file_missing {settings::read_chosen $cases/no_such_settings.txt} {missing: run make tolerance}
fails settings_file_unknown_setting {settings::read_chosen $cases/settings_unknown_setting.txt} {no simulator setting klu_1e-2}
fails settings_file_garbled {settings::read_chosen $cases/settings_garbled.txt} {line 1 is not understood}
fails settings_file_repeated {settings::read_chosen $cases/settings_repeated.txt} {line 2 repeats conversion}
fails settings_file_bad_number {settings::read_chosen $cases/settings_bad_number.txt} {bad number}
fails settings_file_unknown_kind {settings::read_chosen $cases/settings_unknown_kind.txt} {no known kind}
