namespace eval kits {
    variable table [dict create]
    variable required {signoff_kit nmos pmos vdd lmin wmin magicrc device_library device_prefix size_suffix
        crossover_metals models model_section mismatch_section layout}
}

proc kits::set_entry {kit key value} {
    variable table
    dict set table $kit $key $value
}

# One rule of a kit's layout entry
proc kits::set_rule {kit key value} {
    variable table
    dict set table $kit layout $key $value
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
kits::set_entry sky130 size_suffix      {}     ;# the models scale w and l to um
kits::set_entry sky130 area_suffix      {}     ;# and diffusion areas to um2
kits::set_entry sky130 diffusion_length 0.29   ;# um of a contacted source or drain, as Magic extracts the drawn devices
kits::set_entry sky130 crossover_metals {met1 met2}
kits::set_entry sky130 crossover_gds    {68/20 69/20} ;# GDS layer/datatype of met1 and met2, from the kit's Magic cifoutput
kits::set_entry sky130 models           {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
kits::set_entry sky130 model_section    {%s}      ;# without mismatch, mc_mm_switch=0
kits::set_entry sky130 mismatch_section {%s_mm}
kits::set_entry sky130 spice_init       {{set ngbehavior=hsa}}
kits::set_entry sky130 device_op        {@m.%s.m%s[%s]}   ;# ngspice vector of an op parameter: device instance, model, parameter

# SKY130 HAND ANALYSIS (design/sizing.tcl)
# Device law of a 0.42/0.15 um device: alpha-power fit to ngspice dc sweeps at |vds| = vdd (id0 uA/um,
# vt, alpha from 0.6 to 1.0 vdd) and at |vgs| = vdd (vd0 from the current at 0.1 V, lambda from 0.6 to
# 1.0 vdd), swing from the sweep 0.2 V below vt. The runs are listed in the sizing note.
kits::set_entry sky130 law_tt {vdd 1.8 temp 25 n {id0 441.4 vt 0.810 alpha 1.050 vd0 0.656 lambda 0.130 swing 0.045} p {id0 180.7 vt 0.780 alpha 1.385 vd0 0.833 lambda 0.226 swing 0.0725}} ;# tt, 25 C
kits::set_entry sky130 law_ss {vdd 1.62 temp 100 n {id0 244.6 vt 0.775 alpha 1.215 vd0 0.594 lambda 0.159 swing 0.047} p {id0 117.8 vt 0.665 alpha 1.560 vd0 0.773 lambda 0.224 swing 0.085}} ;# ss, 100 C
kits::set_entry sky130 gamma_n          0.32   ;# V^0.5, op vth of a 0.42/0.15 nfet rises 0.129 V at 0.9 V source-bulk
kits::set_entry sky130 gamma_p          0.24   ;# V^0.5, the same pfet rises 0.094 V
kits::set_entry sky130 phi              0.86   ;# V, 2 phiF for ndep 1.7e17 cm-3 of the fet models
kits::set_entry sky130 cgate_n          1.50   ;# fF/um, gate charge / vdd of a switching 0.42/0.15 inverter's nfet
kits::set_entry sky130 cgate_p          1.135  ;# fF/um, the same for its pfet
kits::set_entry sky130 cmiller_n        0.48   ;# fF/um, cgate_n less cgg_on_n
kits::set_entry sky130 cmiller_p        0.074  ;# fF/um, op cgso of the pfet; its switching charge shows no excess
kits::set_entry sky130 cpass            0.67   ;# fF/um per device, one terminal of a switching transmission gate of equal n and p
kits::set_entry sky130 cov_n            0.246  ;# fF/um, op cgso of the nfet
kits::set_entry sky130 cov_p            0.074  ;# fF/um, op cgso of the pfet
kits::set_entry sky130 cgg_on_n         1.022  ;# fF/um, op cgg of a 1/0.15 nfet at vgs = vdd, vds = 0
kits::set_entry sky130 cgg_on_p         1.213  ;# fF/um, the same pfet
kits::set_entry sky130 cgg_off_n        0.385  ;# fF/um, op cgg at vgs = 0
kits::set_entry sky130 cgg_off_p        0.547  ;# fF/um, the same pfet
kits::set_entry sky130 cox_n            7.85   ;# fF/um2, slope of the on cgg from l 0.15 to 0.30 um
kits::set_entry sky130 cox_p            7.43   ;# fF/um2, the same for the pfet
kits::set_entry sky130 cdep_n           2.47   ;# fF/um2, slope of the off cgg from l 0.15 to 0.30 um
kits::set_entry sky130 cdep_p           1.70   ;# fF/um2, the same for the pfet
kits::set_entry sky130 cj_n             0.633  ;# fF/um at 0 V, cjs x 0.265 um + cjswgs + cjsws; 0.265 is licon.11 + licon.1 + licon.5a
kits::set_entry sky130 cj_p             0.534  ;# fF/um at 0 V, the same for the pfet
kits::set_entry sky130 avt_n            3.356  ;# mV um, one device, sw_mm_vth0_sky130_fd_pr__nfet_01v8 in models_global.spice
kits::set_entry sky130 avt_p            5.856  ;# mV um, one device, sw_mm_vth0_sky130_fd_pr__pfet_01v8
kits::set_entry sky130 avt_shape_n      {0.064 0.992 0.245 0.965 0.056 0.999} ;# (a/l+b)(c/w+d)(e/wl+f) of the nfet's delvto, which scales its mismatch too
kits::set_entry sky130 avt_shape_p      {0 1 0 1 0 1} ;# the pfet's mismatch term stands outside its delvto factors
kits::set_entry sky130 stage_out_p_widths {2.52 4.20} ;# um, stage output pfet widths that the sizing takes in turn, 6 and 10 times the nfet (note Reliability over temperature and supply)
kits::set_entry sky130 stage_pitch      0.44   ;# um, gate pitch of the stage's shared diffusions, the generator's pad pitch
kits::set_entry sky130 stage_out_fingers 2   ;# the stage's output pfet is drawn as this many fingers sharing their drain (1 or 2; note Switch stage and arbiter)
kits::set_entry sky130 sense_widths     {1.26 1.68 2.10} ;# um, sense nfet widths of the arbiter that the sizing searches
kits::set_entry sky130 drive_widths     {0.42 0.84} ;# um, drive nfet widths that the sizing searches
kits::set_entry sky130 drive_ratio      6      ;# drive pfet over drive nfet width
kits::set_entry sky130 sense_length     0.30   ;# um, the sense nfet's length
kits::set_entry sky130 length_n         {0.30 {factor 0.63 shift -0.010}} ;# study/length_law.tcl: 0.30 against 0.15 um nfets 2.1 um wide at ss, 100 C (sizing note)
kits::set_entry sky130 latch_n_size     {w 2.00 l 0.15} ;# um; a longer channel regenerates too slowly at ss (sizing note)
kits::set_entry sky130 latch_p_size     {w 1.30 l 0.15} ;# um
kits::set_entry sky130 stage_wiring     {input 3.28 mux 2.40 output 1.25} ;# fF on a path input (mean of in_t and in_b), m_t and out_t of the extracted compact stage, coupling counted to ground
kits::set_entry sky130 arbiter_wiring   {input 1.13 sensed 2.00 driven 3.43} ;# fF on in_t, sensed_t and driven_t of the extracted arbiter as drawn with its sizes, coupling counted to ground
kits::set_entry sky130 schematic_junctions 1 ;# the schematic gives every device its diffusion areas, so it simulates with junctions
kits::set_entry sky130 extracted_sigma_ratio 1.306 ;# chain sigma of the extracted stage over the schematic's at ss, 100 C, 1.62 V: 101.6 / 77.8 ps (note Sizing of the switch stage and the arbiter, section "Arbiter targets")
kits::set_entry sky130 delay_sizes      {carry_n {w 0.42 l 8.00} carry_p {w 0.42 l 0.15} restore_n {w 0.42 l 0.15} restore_p {w 1.26 l 0.15} output_n {w 0.42 l 0.15} output_p {w 1.26 l 0.15}} ;# um, the matched delay's pair of the stage choice (note Reliability over temperature and supply) and an output inverter of the restore inverter's size
kits::set_entry sky130 delay_inverters  4      ;# a path of the matched delay, restore and carry in turn; the count and the carry length hold the feed-forward margin (note Feed-forward margin)
kits::set_entry sky130 ffxor_sizes      {bit_n {w 0.42 l 0.15} bit_p {w 0.42 l 0.15} input_n {w 0.42 l 0.15} input_p {w 0.42 l 0.15} pass_n {w 0.42 l 0.15} pass_p {w 0.42 l 0.15} buffer_n {w 0.42 l 0.15} buffer_p {w 0.84 l 0.15}} ;# um
kits::set_entry sky130 launch_sizes     {first_n {w 0.42 l 0.15} first_p {w 0.84 l 0.15} drive_n {w 0.42 l 0.15} drive_p {w 2.52 l 0.15}} ;# um; the drive inverter is the stage's output inverter, so stage 1 gets a stage's edge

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
kits::set_rule sky130 crossover_layers {metal1 metal2} ;# Magic's names of crossover_metals
kits::set_rule sky130 poly         poly     ;# Magic's names of poly and its contact, in the device generator's cells
kits::set_rule sky130 poly_contact polycont
kits::set_rule sky130 metal1_area  0.083 ;# met1.6, which a via1 pad alone (0.32 x 0.26) meets
kits::set_rule sky130 square_bends 0     ;# the notch at a wire's bend is 0.141 um across, within met1.1 and met2.1
kits::set_rule sky130 stage_trim   0.545 ;# um, window trim of the stage; in the compact stage stage_bridge sets the balance of in_t and in_b (note Switch stage and arbiter)
kits::set_rule sky130 arbiter_trim 0.52  ;# um, the same for the latch nodes q_t and q_b
kits::set_rule sky130 ring_gap     0.5   ;# um from the wells of an array to its guard ring's p+ diffusion
kits::set_rule sky130 contact_space 0.19 ;# mcon.2, the larger of it and licon.2 (0.17): a tap column's contacts stop this short of a crossing strip's
kits::set_rule sky130 diffusion_layers {ndiff pdiff ndiffc pdiffc} ;# Magic's source and drain types in the device generator's cells
kits::set_rule sky130 gate_contact {{poly 0.27 0.33} {polycont 0.17 0.17} {locali 0.33 0.17} {viali 0.17 0.17} {metal1 0.29 0.23}} ;# layer, width, height: licon.8 and .8a, li.5, ct.4 and met1 enclosures, as the generator lays its li and metal1
kits::set_rule sky130 poly_space   0.21  ;# poly.2
kits::set_rule sky130 diff_space   0.27  ;# difftap.3
kits::set_rule sky130 metal3_space 0.3   ;# met3.2
kits::set_rule sky130 metal3_area  0.24  ;# met3.6
kits::set_rule sky130 stage_bridge 1.665 ;# um, height of the stage's metal3 ground bridges in each half, set by extraction to equal loads on in_t and in_b (note Switch stage and arbiter)

# SG13G2
kits::set_entry ihp signoff_kit      ihp-sg13g2
kits::set_entry ihp nmos             sg13_lv_nmos
kits::set_entry ihp pmos             sg13_lv_pmos
kits::set_entry ihp vdd              1.2
kits::set_entry ihp lmin             0.13
kits::set_entry ihp wmin             0.15
kits::set_entry ihp magicrc          {$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}
kits::set_entry ihp device_library   sg13g2
kits::set_entry ihp device_prefix    X
kits::set_entry ihp size_suffix      u      ;# the device subcircuits take w and l in m
kits::set_entry ihp area_suffix      p      ;# and diffusion areas in m2
kits::set_entry ihp diffusion_length 0.34   ;# um of a contacted source or drain, as Magic extracts the drawn devices and the models assume
kits::set_entry ihp crossover_metals {metal1 metal2}
kits::set_entry ihp crossover_gds    {8/0 10/0}   ;# GDS layer/datatype of Metal1 and Metal2, from the kit's Magic cifoutput
kits::set_entry ihp models           {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
kits::set_entry ihp model_section    {mos_%s}  ;# without mismatch
kits::set_entry ihp mismatch_section {mos_%s_mismatch}
kits::set_entry ihp spice_init       {
    {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'}
    {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'}
}
kits::set_entry ihp device_op        {@n.%s.n%s[%s]}   ;# PSP is an OSDI device, named n in ngspice

# SG13G2 LAYOUT RULES (um, from ihp-sg13g2-drc.tech; Magic's via types hold the via's M2.c enclosure)
kits::set_entry ihp layout [dict create]
kits::set_rule ihp grid              0.005   ;# the kit's 5 nm grid
kits::set_rule ihp mag_unit          0.005   ;# magscale 1 2 in the device generator's .mag
kits::set_rule ihp metal1_layers     {metal1 ndiffc pdiffc polycont} ;# Cont lands on Metal1, with no local interconnect
kits::set_rule ihp gate_layers       {nmos pmos} ;# Magic's lv gate types, GatPoly over Activ
kits::set_rule ihp device_library    sg13g2  ;# namespace of ihp-sg13g2-fet.tcl
kits::set_rule ihp device_params     {viasrc 0 viadrn 0 viagate 0} ;# the generator's Via1 and Metal2 on every pad would short the metal2 tracks
kits::set_rule ihp poly              poly     ;# Magic's names of GatPoly and its Cont, in the device generator's cells
kits::set_rule ihp poly_contact      polycont
kits::set_rule ihp space             0.21    ;# M2.b; M1.b is 0.18
kits::set_rule ihp metal1_area       0.09    ;# M1.d
kits::set_rule ihp wire              0.2     ;# M2.a; M1.a is 0.16
kits::set_rule ihp square_bends      1       ;# M1.a and M2.a measure across the notch at a bend, 0.141 um
kits::set_rule ihp via1              {via1 metal1 metal2} ;# Magic's names of Via1, Metal1 and Metal2
kits::set_rule ihp via1_size         0.2     ;# V1.a 0.19 with M2.c 0.005 on each side
kits::set_rule ihp via1_pad          {0.3 0.21} ;# V1.c1 and M2.c1, 0.05 on two opposite sides; V1.c 0.01 on the others
kits::set_rule ihp via2              {via2 metal2 metal3} ;# Magic's names of Via2, Metal2 and Metal3
kits::set_rule ihp via2_size         0.2     ;# V2.a 0.19 with V2.c 0.005 on each side
kits::set_rule ihp via2_pad          {0.38 0.38} ;# M2.d 0.144 um2, since the supply strap's Metal2 is this pad alone
kits::set_rule ihp metal3_wire       0.3     ;# M3.a 0.2, and below the 0.39 um width of M3.e
kits::set_rule ihp li                {}      ;# none: Cont joins Activ and GatPoly to Metal1
kits::set_rule ihp mcon              {}      ;# none, as li
kits::set_rule ihp contact           0.16    ;# Cnt.a
kits::set_rule ihp crossover_layers  {metal1 metal2} ;# Magic's names of crossover_metals
kits::set_rule ihp contact_space     0.18    ;# Cnt.b
kits::set_rule ihp li_rail           {}      ;# none, as li
kits::set_rule ihp rail              0.3     ;# M1.e widens the spacing of Metal1 over 0.3 um
kits::set_rule ihp tap_height        0.3     ;# Cnt.a with Cnt.c 0.07 on each side
kits::set_rule ihp tap_contact_inset 0.07    ;# Cnt.c
kits::set_rule ihp mcon_inset        {}      ;# none, as li
kits::set_rule ihp psub_diff         psubdiff ;# p+ substrate tap; Magic's ptap is the ptap1 device
kits::set_rule ihp psub_contact      psubdiffcont ;# Cont on the p+ tap
kits::set_rule ihp nsub_diff         nsubdiff ;# n+ well tap; Magic's ntap is the ntap1 device
kits::set_rule ihp nsub_contact      nsubdiffcont ;# Cont on the n+ tap
kits::set_rule ihp nwell             nwell   ;# NWell
kits::set_rule ihp nwell_enclosure   0.31    ;# NW.c over p+ diffusion; NW.e over an n+ tap is 0.24
kits::set_rule ihp stage_trim        0.295   ;# um, window trim of the stage; in the compact stage stage_bridge sets the balance of in_t and in_b (note Switch stage and arbiter)
kits::set_rule ihp arbiter_trim      0.265   ;# um, the same for the latch nodes q_t and q_b
kits::set_rule ihp ring_gap          0.5     ;# um from the wells of an array to its guard ring's p+ diffusion
kits::set_rule ihp diff_to_tap       0.33    ;# pSD.j + pSD.c1 from an nFET to a p+ tap, pSD.i + pSD.d1 from a pFET to an n+ tap
kits::set_rule ihp diffusion_layers  {ndiff pdiff ndiffc pdiffc} ;# Magic's source and drain types in the device generator's cells
kits::set_rule ihp gate_contact      {{poly 0.30 0.30} {polycont 0.16 0.16} {metal1 0.26 0.16}} ;# layer, width, height: Gat.c and M1.c1 enclosures of Cont, as the generator draws them
kits::set_rule ihp poly_space        0.18    ;# Gat.b
kits::set_rule ihp diff_space        0.21    ;# Act.b
kits::set_rule ihp metal3_space      0.21    ;# M3.b
kits::set_rule ihp metal3_area       0.144   ;# M3.d
kits::set_rule ihp stage_bridge      0.255    ;# um, the same; the least height at which the two bridges keep M3.b (note Switch stage and arbiter)

# SG13G2 HAND ANALYSIS (design/sizing.tcl)
# Device law of a 0.15/0.13 um device, the kit's minimum, fitted as for SKY130. The cgg entries are ac
# totals, because PSP's op cgg leaves out the overlaps. The runs are listed in the sizing note.
kits::set_entry ihp law_tt {vdd 1.2 temp 25 n {id0 548.9 vt 0.537 alpha 1.209 vd0 0.364 lambda 0.208 swing 0.0357} p {id0 318.2 vt 0.470 alpha 1.618 vd0 0.515 lambda 0.229 swing 0.0349}} ;# mos_tt, 25 C
kits::set_entry ihp law_ss {vdd 1.08 temp 100 n {id0 304.8 vt 0.507 alpha 1.440 vd0 0.307 lambda 0.252 swing 0.0408} p {id0 159.8 vt 0.443 alpha 1.951 vd0 0.431 lambda 0.245 swing 0.0420}} ;# mos_ss, 100 C
kits::set_entry ihp gamma_n          0.228  ;# V^0.5, op vth of a 0.15/0.13 nmos rises 0.065 V at 0.6 V source-bulk
kits::set_entry ihp gamma_p          0.232  ;# V^0.5, the same pmos rises 0.066 V
kits::set_entry ihp phi              0.84   ;# V, 2 phiF for nsubo 1.05e17 cm-3 of the nmos model
kits::set_entry ihp cgate_n          2.327  ;# fF/um, gate charge / vdd of a switching 0.15/0.13 inverter's nmos
kits::set_entry ihp cgate_p          1.749  ;# fF/um, the same for its pmos
kits::set_entry ihp cmiller_n        0.324  ;# fF/um, cgate_n less cgg_on_n
kits::set_entry ihp cmiller_p        0.107  ;# fF/um, cgate_p less cgg_on_p
kits::set_entry ihp cpass            1.177  ;# fF/um per device, one terminal of a switching transmission gate of equal n and p
kits::set_entry ihp cov_n            0.618  ;# fF/um, op cgsol of an off 0.15/0.13 nmos
kits::set_entry ihp cov_p            0.457  ;# fF/um, the same pmos
kits::set_entry ihp cgg_on_n         2.003  ;# fF/um, ac gate capacitance of a 1/0.13 nmos at vgs = vdd, vds = 0
kits::set_entry ihp cgg_on_p         1.642  ;# fF/um, the same pmos
kits::set_entry ihp cgg_off_n        1.312  ;# fF/um, the same at vgs = 0
kits::set_entry ihp cgg_off_p        1.084  ;# fF/um, the same pmos
kits::set_entry ihp cox_n            12.71  ;# fF/um2, slope of the on capacitance from l 0.13 to 0.26 um
kits::set_entry ihp cox_p            13.08  ;# fF/um2, the same for the pmos
kits::set_entry ihp cdep_n           1.74   ;# fF/um2, slope of the off capacitance from l 0.13 to 0.26 um
kits::set_entry ihp cdep_p           2.58   ;# fF/um2, the same for the pmos
kits::set_entry ihp cj_n             0.431  ;# fF/um, op cjs of a 0.15/0.13 nmos with the models' own diffusion (z1 = 0.34 um), mean over 0 to vdd reverse bias; 0.513 at 0 V
kits::set_entry ihp cj_p             0.435  ;# fF/um, the same pmos; 0.510 at 0 V
kits::set_entry ihp avt_n            3.9    ;# mV um, one device, sg13g2_lv_nmos_delvto_mm in sg13g2_moslv_mismatch.lib
kits::set_entry ihp avt_p            2.2    ;# mV um, one device, sg13g2_lv_pmos_delvto_mm
kits::set_entry ihp avt_shape_n      {0 1 0 1 0 1} ;# delvto is drawn with sigma avt/sqrt(wl) alone
kits::set_entry ihp avt_shape_p      {0 1 0 1 0 1} ;# the same for the pmos
kits::set_entry ihp stage_out_p_widths {0.90 1.50} ;# um, stage output pfet widths that the sizing takes in turn, 6 and 10 times the nfet (note Reliability over temperature and supply)
kits::set_entry ihp stage_pitch      0.57      ;# um, gate pitch of the stage's shared diffusions, the generator's pad pitch
kits::set_entry ihp stage_out_fingers 1      ;# the stage's output pfet in one finger: two fingers of 0.45 um saved 4.2 um2 and cost 2.3 ps at tt (note Switch stage and arbiter)
kits::set_entry ihp sense_widths     {0.60 1.00} ;# um, sense nmos widths of the arbiter that the sizing searches
kits::set_entry ihp drive_widths     {0.30 0.45} ;# um, drive nmos widths that the sizing searches
kits::set_entry ihp drive_ratio      6      ;# drive pmos over drive nmos width
kits::set_entry ihp sense_length     0.26   ;# um, the sense nmos's length
kits::set_entry ihp length_n         {0.26 {factor 0.77 shift -0.070}} ;# study/length_law.tcl: 0.26 against 0.13 um nmos 1.0 um wide at ss, 100 C (sizing note)
kits::set_entry ihp latch_n_size     {w 1.50 l 0.13} ;# um
kits::set_entry ihp latch_p_size     {w 0.60 l 0.13} ;# um
kits::set_entry ihp stage_wiring     {input 3.20 mux 2.25 output 0.71} ;# fF on a path input (mean of in_t and in_b), m_t and out_t of the extracted compact stage, coupling counted to ground
kits::set_entry ihp arbiter_wiring   {input 1.12 sensed 1.22 driven 2.17} ;# fF on in_t, sensed_t and driven_t of the extracted arbiter as drawn with its sizes, coupling counted to ground
kits::set_entry ihp schematic_junctions 1 ;# the schematic gives every device its diffusion areas, so it simulates with junctions
kits::set_entry ihp extracted_sigma_ratio 1.139 ;# chain sigma of the extracted stage over the schematic's at ss, 100 C, 1.08 V: 66.7 / 58.6 ps (note Sizing of the switch stage and the arbiter, section "Arbiter targets")
kits::set_entry ihp delay_sizes      {carry_n {w 0.30 l 10.50} carry_p {w 0.30 l 0.13} restore_n {w 0.30 l 0.13} restore_p {w 0.45 l 0.13} output_n {w 0.30 l 0.13} output_p {w 0.45 l 0.13}} ;# um, the matched delay's pair of the stage choice with a longer carry nmos (note Feed-forward margin) and an output inverter of the restore inverter's size
kits::set_entry ihp delay_inverters  4      ;# a path of the matched delay, restore and carry in turn (note Feed-forward margin)
kits::set_entry ihp ffxor_sizes      {bit_n {w 0.15 l 0.13} bit_p {w 0.15 l 0.13} input_n {w 0.15 l 0.13} input_p {w 0.15 l 0.13} pass_n {w 0.15 l 0.13} pass_p {w 0.15 l 0.13} buffer_n {w 0.15 l 0.13} buffer_p {w 0.30 l 0.13}} ;# um
kits::set_entry ihp launch_sizes     {first_n {w 0.15 l 0.13} first_p {w 0.30 l 0.13} drive_n {w 0.15 l 0.13} drive_p {w 0.90 l 0.13}} ;# um; the drive inverter is the stage's output inverter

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
