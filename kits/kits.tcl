namespace eval kits {
    variable table [dict create]
    variable required {signoff_kit nmos pmos vdd lmin wmin magicrc device_library device_prefix
        crossover_metals mismatch_off layout}
}

proc kits::set_entry {kit key value} {
    variable table
    dict set table $kit $key $value
}

# SKY130
kits::set_entry sky130 signoff_kit      sky130
kits::set_entry sky130 nmos             sky130_fd_pr__nfet_01v8
kits::set_entry sky130 pmos             sky130_fd_pr__pfet_01v8
kits::set_entry sky130 vdd              1.8
kits::set_entry sky130 lmin             0.15
kits::set_entry sky130 wmin             0.42
kits::set_entry sky130 magicrc          {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
kits::set_entry sky130 device_library   sky130
kits::set_entry sky130 device_prefix    X
kits::set_entry sky130 crossover_metals {met1 met2}
kits::set_entry sky130 mismatch_off     {.param mc_mm_switch=0}
kits::set_entry sky130 models           {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
kits::set_entry sky130 model_section    {%s}
kits::set_entry sky130 mismatch_section {%s_mm}
kits::set_entry sky130 avt_n            5.0
kits::set_entry sky130 avt_p            5.0

# SKY130 LAYOUT RULES (um, from the kit's Magic technology file)
kits::set_entry sky130 layout [dict create \
    grid               0.005 \
    mag_unit           0.005 \
    metal1_layers      {metal1 viali} \
    gate_layers        {nmos pmos} \
    device_library     sky130 \
    device_params      {} \
    space              0.14 \
    wire               0.2 \
    via1               {via1 metal1 metal2} \
    via1_size          0.26 \
    via1_pad           {0.32 0.26} \
    via2               {via2 metal2 metal3} \
    via2_size          0.28 \
    via2_pad           {0.37 0.37} \
    metal3_wire        0.3 \
    li                 locali \
    mcon               viali \
    contact            0.17 \
    li_rail            0.33 \
    rail               0.48 \
    tap_height         0.5 \
    tap_contact_inset  0.12 \
    mcon_inset         0.1 \
    psub_diff          psubdiff \
    psub_contact       psubdiffcont \
    nsub_diff          nsubdiff \
    nsub_contact       nsubdiffcont \
    nwell              nwell \
    nwell_enclosure    0.18 \
    diff_to_tap        0.27 \
]

# SG13G2
kits::set_entry ihp signoff_kit      ihp-sg13g2
kits::set_entry ihp nmos             sg13_lv_nmos
kits::set_entry ihp pmos             sg13_lv_pmos
kits::set_entry ihp vdd              1.2
kits::set_entry ihp lmin             0.13
kits::set_entry ihp wmin             0.15
kits::set_entry ihp magicrc          {$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}
kits::set_entry ihp device_library   sg13g2
kits::set_entry ihp device_prefix    M
kits::set_entry ihp crossover_metals {metal1 metal2}
kits::set_entry ihp mismatch_off     {the _mismatch sections of cornerMOSlv.lib read as their plain sections}
kits::set_entry ihp models           {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
kits::set_entry ihp model_section    {mos_%s}
kits::set_entry ihp mismatch_section {mos_%s_mismatch}
kits::set_entry ihp avt_n            5.0
kits::set_entry ihp avt_p            5.0
kits::set_entry ihp layout           {}

proc kits::names {} {
    variable table
    return [dict keys $table]
}

proc kits::get {kit} {
    variable table
    variable required
    if {![dict exists $table $kit]} {
        error "unknown kit '$kit': the kit table has [join [dict keys $table] {, }]"
    }
    set entry [dict get $table $kit]
    foreach key $required {
        if {![dict exists $entry $key]} {
            error "kit '$kit' has no '$key' in the kit table"
        }
    }
    return $entry
}

proc kits::value {kit key} {
    set entry [kits::get $kit]
    if {![dict exists $entry $key]} {
        error "kit '$kit' has no '$key' in the kit table"
    }
    set value [dict get $entry $key]
    if {[string first {$PDK_ROOT} $value] >= 0} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "kit '$kit': '$key' needs PDK_ROOT, which is not set"
        }
        set value [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $value]
    }
    return $value
}
