# ---------------------------------------------------------------------------
# rules.tcl : sky130A layout rule values used by the generators
# ---------------------------------------------------------------------------

namespace eval drova {
    variable rules [dict create]
    variable grid 5
}

# Each entry holds the value in um and the kit rule that sets it.
proc drova::rule_define {name value kit_rule} {
    variable rules
    dict set rules $name [list $value $kit_rule]
}

# Rule value in integer nm, the unit of every generator's geometry
proc drova::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "drova: no rule named '$name' in lib/rules.tcl"
    }
    return [expr {round([lindex [dict get $rules $name] 0] * 1000)}]
}

# --------------------------------------------------------------- diffusion and tap
drova::rule_define mos_width_min       0.42   difftap.2
drova::rule_define diff_space          0.27   difftap.3
drova::rule_define tap_diff_space      0.27   difftap.3
drova::rule_define nwell_pdiff_encl    0.18   difftap.8
drova::rule_define nwell_ntap_encl     0.18   difftap.10
drova::rule_define nwell_ptap_space    0.13   difftap.11
drova::rule_define nwell_width         0.84   nwell.1
drova::rule_define nwell_space         1.27   nwell.2a

# Magic's full rules grow every tap contact by a square 14.915 um, so the
# reach is taken from the contact's centre and measured along x or y.
drova::rule_define tap_reach_max       15.0   LU.2+LU.3

# --------------------------------------------------------------- poly
drova::rule_define poly_space          0.21   poly.2
drova::rule_define poly_endcap         0.13   poly.8
drova::rule_define poly_diff_space     0.075  poly.4
drova::rule_define poly_tap_space      0.055  poly.5

# --------------------------------------------------------------- poly resistor
drova::rule_define res_diff_space      0.48   poly.9
drova::rule_define res_space           0.21   poly.2
drova::rule_define res_head_length     2.16   licon.1c+li.5
drova::rule_define res_slot_border     0.08   licon.1b
drova::rule_define res_body_min        0.35   poly.1a
drova::rule_define res_length_extra    0.16   {extraction of res_xhigh_po in sky130A.tech}

# --------------------------------------------------------------- licon
drova::rule_define licon_size          0.17   licon.1
drova::rule_define diff_licon_encl_end 0.06   licon.5c
drova::rule_define tap_licon_encl_end  0.12   licon.7
drova::rule_define licon_space         0.17   licon.2
drova::rule_define poly_licon_encl     0.05   licon.8
drova::rule_define poly_licon_encl_end 0.08   licon.8a
drova::rule_define licon_gate_space    0.055  licon.11
drova::rule_define polycon_diff_space  0.19   licon.14
drova::rule_define polycon_pdiff_space 0.235  licon.9+psdm.5a

# --------------------------------------------------------------- li1 and mcon
drova::rule_define li_space            0.17   li.3
drova::rule_define li_licon_encl_end   0.08   li.5
drova::rule_define mcon_size           0.17   ct.1
drova::rule_define mcon_space          0.19   ct.2

# --------------------------------------------------------------- met1 and via1
drova::rule_define m1_space            0.14   m1.2
drova::rule_define m1_wide             3.0    m1.3b
drova::rule_define m1_wide_space       0.28   m1.3b
drova::rule_define via_size            0.15   via.1a
drova::rule_define via_space           0.17   via.2
drova::rule_define m1_via_encl         0.055  via.4a
drova::rule_define m1_via_encl_end     0.085  via.5a

# --------------------------------------------------------------- met2
drova::rule_define m2_space            0.14   m2.2
drova::rule_define m2_via_encl         0.055  m2.4
drova::rule_define m2_via_encl_end     0.085  m2.5

# --------------------------------------------------------------- via2 and met3
drova::rule_define via2_size           0.28   via2.1a+via2.4
drova::rule_define m2_via2_encl_end    0.045  via2.4a
drova::rule_define m3_via2_encl        0.025  met3.4
drova::rule_define m3_width            0.30   met3.1
drova::rule_define m3_space            0.30   met3.2

# --------------------------------------------------------------- via3 and met4
drova::rule_define via3_size           0.32   via3.1+via3.4
drova::rule_define m3_via3_encl_end    0.03   via3.5
drova::rule_define m4_via3_encl        0.005  met4.3
drova::rule_define m4_width            0.30   met4.1
drova::rule_define m4_space            0.30   met4.2

# --------------------------------------------------------------- MiM capacitor
drova::rule_define capm_width_min      2.0    {sky130_fd_pr__cap_mim_m3_1 generator}
drova::rule_define capm_width_max      30.0   {sky130_fd_pr__cap_mim_m3_1 generator}
drova::rule_define capm_space          0.84   capm.2a
drova::rule_define capm_m3_encl        0.14   capm.3
drova::rule_define capm_m3_space       1.34   capm.11
drova::rule_define capm_via2_space     0.10   capm.8
drova::rule_define mimcc_width         0.32   via3.1+via3.4
drova::rule_define capm_mimcc_encl     0.08   capm.4

# --------------------------------------------------------------- PNP unit
drova::rule_define pnp_base_gap        0.345  {sky130_fd_pr__rf_pnp_05v5 cells, emitter to base tap}

# --------------------------------------------------------------- model bins
drova::rule_define lmin_nfet_01v8      0.15   sky130_fd_pr__nfet_01v8
drova::rule_define lmin_nfet_01v8_lvt  0.15   sky130_fd_pr__nfet_01v8_lvt
drova::rule_define lmin_pfet_01v8      0.15   sky130_fd_pr__pfet_01v8
drova::rule_define lmin_pfet_01v8_lvt  0.35   sky130_fd_pr__pfet_01v8_lvt
drova::rule_define lmax_mos            20.0   sky130_fd_pr__nfet_01v8

# --------------------------------------------------------------- project values
# Largest centre distance between neighbouring guard-ring contacts, which
# the ring generator keeps to and the layout rule script enforces
drova::rule_define ring_gap_max        0.40   drova

# Base ring of a PNP unit. At this width the corner contacts sit at the
# ring's centre line, so a square ring is a whole number of pitches on
# every side (the kit cells' ring is 0.36 um).
drova::rule_define pnp_base_width      0.41   drova

# Widest finger the library draws; the models bin on up to 1000 um.
drova::rule_define wmax_mos            20.0   drova

# Grouping of the layout rule script. MiM or PNP units within
# unit_group_gap of each other along x and along y form one group, which
# is above the 13.09 um channel between the rows of an eight-capacitor MiM
# array. Resistor segments that face each other within res_row_gap form
# one row, well above the 0.28 um that res_array draws.
drova::rule_define unit_group_gap      14.0   drova
drova::rule_define res_row_gap         3.0    drova
