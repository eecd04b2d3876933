# =============================================================================
# tech_sky130.tcl          SKY130 layers, rules and devices
# =============================================================================

namespace eval crescent::tech {
    variable name    sky130A
    variable grid    0.005
    variable grid_nm 5

    # ngspice model library, under PDK_ROOT
    variable model_library {sky130A libs.tech combined sky130.lib.spice}

    # -------------------------------------------------------------------------
    # Layers (library role -> Magic type)
    # -------------------------------------------------------------------------
    variable layers [dict create \
        nwell        nwell      \
        ndiff        ndiff      \
        pdiff        pdiff      \
        ndiffc       ndiffc     \
        pdiffc       pdiffc     \
        ptap         psd        \
        ntap         nsd        \
        ptapc        psc        \
        ntapc        nsc        \
        poly         poly       \
        polyc        pc         \
        nfet         nfet       \
        pfet         pfet       \
        pfetlvt      pfetlvt    \
        li           locali     \
        mcon         viali      \
        m1           metal1     \
        via1         via1       \
        m2           metal2     \
        via2         via2       \
        m3           metal3     \
        mim          mimcap     \
        mimc         mimcc      \
        via3         via3       \
        m4           metal4     \
        via4         via4       \
        m5           metal5     \
        rm5          rm5        \
        nbase        pnp        \
        xres         uhrpoly    \
        xresc        xpc        \
    ]

    # -------------------------------------------------------------------------
    # Rules in um, as Magic's sky130A deck draws them
    # -------------------------------------------------------------------------
    # latchup_reach is measured from a tap contact. The latch-up rules allow
    # 15 um, but Magic's full deck grows tap contacts by only 14.915 um.
    #
    # Cut sizes are Magic's drawn contact areas: a via1 area of 0.26 um holds
    # a 0.15 um cut with its 0.055 um border, so its enclosures here are the
    # extra metal beyond that area.
    variable rules [dict create \
        diff_width          0.15  \
        diff_space          0.27  \
        diff_gate_ext       0.25  \
        gate_ext            0.13  \
        poly_width          0.15  \
        poly_space          0.21  \
        poly_diff_space     0.075 \
        licon               0.17  \
        licon_space         0.17  \
        diff_enc_licon      0.04  \
        diff_enc_licon_end  0.06  \
        tap_enc_licon_end   0.12  \
        licon_gate_space    0.06  \
        poly_enc_polyc      0.05  \
        poly_enc_polyc_end  0.08  \
        polyc_diff_space    0.19  \
        polyc_gate_dist     0.27  \
        li_width            0.17  \
        li_space            0.17  \
        li_enc_licon_end    0.08  \
        mcon                0.17  \
        mcon_space          0.19  \
        m1_enc_mcon         0.03  \
        m1_enc_mcon_end     0.06  \
        m1_width            0.14  \
        m1_space            0.14  \
        via1                0.26  \
        via1_space          0.06  \
        m1_enc_via1_end     0.03  \
        m2_enc_via1_end     0.03  \
        m2_width            0.14  \
        m2_space            0.14  \
        via2                0.28  \
        via2_space          0.12  \
        m2_enc_via2_end     0.045 \
        m3_enc_via2         0.025 \
        m3_width            0.30  \
        m3_space            0.30  \
        via3                0.32  \
        via3_space          0.08  \
        m3_enc_via3_end     0.03  \
        m4_enc_via3         0.005 \
        m4_width            0.30  \
        m4_space            0.30  \
        m4_wide_space       0.40  \
        m4_wide_halo        0.40  \
        via4                1.18  \
        via4_space          0.42  \
        m5_enc_via4         0.12  \
        m5_width            1.60  \
        m5_space            1.60  \
        nwell_width         0.84  \
        nwell_space         1.27  \
        nwell_enc_diff      0.18  \
        nwell_ndiff_space   0.34  \
        nwell_ptap_space    0.13  \
        mim_min             1.00  \
        mim_max             30.0  \
        mim_space           0.84  \
        m3_enc_mim          0.14  \
        mim_enc_mimc        0.08  \
        mimc                0.32  \
        mimc_space          0.08  \
        m4_enc_mimc_end     0.005 \
        mim_via3_space      0.08  \
        mim_via2_space      0.10  \
        mim_m3_space        1.34  \
        latchup_reach       14.9  \
        tap_enc_licon       0.0   \
        nwell_enc_ntap      0.18  \
        m1_space_huge       0.28  \
        m3_min_area         0.24  \
        xres_width          0.35  \
        xres_space          0.48  \
        xres_contact_length 2.16  \
        xres_diff_space     0.48  \
    ]

    # -------------------------------------------------------------------------
    # Transistors
    # -------------------------------------------------------------------------
    # wmin and lmin are the lower edges of the smallest bins of the kit's
    # models, wmax and lmax the upper edges of the largest, all as a finger's
    # w and l (combined/continuous/models_fet.spice under libs.tech).
    variable devices [dict create \
        nfet_01v8 [dict create \
            model    sky130_fd_pr__nfet_01v8 \
            polarity n  gate nfet     diff ndiff  diffc ndiffc \
            tap ptap    tapc ptapc    well {}     short n \
            wmin 0.42   lmin 0.15     wmax 1010.0 lmax 20.2] \
        pfet_01v8 [dict create \
            model    sky130_fd_pr__pfet_01v8 \
            polarity p  gate pfet     diff pdiff  diffc pdiffc \
            tap ntap    tapc ntapc    well nwell  short p \
            wmin 0.42   lmin 0.15     wmax 1010.0 lmax 20.2] \
        pfet_01v8_lvt [dict create \
            model    sky130_fd_pr__pfet_01v8_lvt \
            polarity p  gate pfetlvt  diff pdiff  diffc pdiffc \
            tap ntap    tapc ntapc    well nwell  short plvt \
            wmin 0.42   lmin 0.35     wmax 1010.0 lmax 20.2] \
    ]

    # -------------------------------------------------------------------------
    # Capacitors
    # -------------------------------------------------------------------------
    variable capacitors [dict create \
        cap_mim_m3_1 [dict create \
            model  sky130_fd_pr__cap_mim_m3_1 \
            bottom m3  top m4  dielectric mim  contact mimc \
            min 2.0  max 30.0] \
    ]

    # -------------------------------------------------------------------------
    # Poly resistors
    # -------------------------------------------------------------------------
    # Each width is a kit device named model_0p35 and so on. lmin is the
    # shortest l that the kit's device generator accepts. Magic extracts l as
    # the drawn body length plus extract_offset, which reaches the contact
    # slot edges at both ends.
    variable resistors [dict create \
        res_xhigh_po [dict create \
            model  sky130_fd_pr__res_xhigh_po \
            body xres  contact xresc \
            widths {0.35 0.69 1.41 2.85 5.73} \
            lmin 0.50  extract_offset 0.16] \
    ]

    # -------------------------------------------------------------------------
    # Bipolars
    # -------------------------------------------------------------------------
    # The kit models fixed square emitters only: units maps each emitter side
    # in um to the suffix of its model name.
    variable bipolars [dict create \
        pnp_05v5 [dict create \
            model    sky130_fd_pr__pnp_05v5 \
            base nbase  emitter pdiff  emitterc pdiffc \
            base_tap ntap  base_tapc ntapc \
            collector_tap ptap  collector_tapc ptapc \
            units {0.68 W0p68L0p68 3.40 W3p40L3p40}] \
    ]

    # -------------------------------------------------------------------------
    # Interconnect models and extraction names (spiral model)
    # -------------------------------------------------------------------------
    # Magic tech file, under PDK_ROOT
    variable magic_techfile {sky130A libs.tech magic sky130A.tech}

    # ngspice resistor models of a metal or via, by library role
    variable interconnect_models [dict create \
        m4    sky130_fd_pr__res_generic_m4 \
        m5    sky130_fd_pr__res_generic_m5 \
        via4  mrcvia4                      \
        li    sky130_fd_pr__res_generic_l1 \
    ]

    # type list and plane of each metal in Magic's extract section
    variable extract_names [dict create \
        m4    {allm4 metal4} \
        m5    {allm5 metal5} \
    ]
}

# One entry of a table of this tech, or an error that names the table.
proc crescent::tech::lookup {table key what} {
    variable $table
    if {![dict exists [set $table] $key]} {
        error "crescent: unknown $what '$key' in the $crescent::tech::name tech (known: [dict keys [set $table]])"
    }
    return [dict get [set $table] $key]
}

proc crescent::tech::layer {role}              { lookup layers $role layer }
proc crescent::tech::rule {name}               { lookup rules $name rule }
proc crescent::tech::device {name}             { lookup devices $name device }
proc crescent::tech::capacitor {name}          { lookup capacitors $name capacitor }
proc crescent::tech::resistor {name}           { lookup resistors $name resistor }
proc crescent::tech::bipolar {name}            { lookup bipolars $name bipolar }
proc crescent::tech::interconnect_model {role} { lookup interconnect_models $role "interconnect model" }
proc crescent::tech::extract_name {role}       { lookup extract_names $role "extract name" }
