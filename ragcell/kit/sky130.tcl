# SKY130 layer table for ragcell. Lengths in um.
# The table is a dict, so it holds no comments. l_extract is what Magic adds
# to a drawn resistor body to report the model's l; via sizes are Magic's
# contact areas, the cut with its least enclosure.
# The rules from bus_space on are our own layout choices rather than PDK
# rules; doc/array.md says what each one sets.

ragcell::kit_define sky130 {
    tech      sky130A
    grid      0.005
    spice_lib {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}

    layer {
        poly      poly
        polycont  pc
        li        locali
        mcon      viali
        m1        metal1
        via1      via1
        m2        metal2
        via2      via2
        m3        metal3
        via3      via3
        m4        metal4
        mim       mimcap
        mimcont   mimcapcontact
        dnwell    dnwell
        nwell     nwell
        pwell     pwell
        ptap      mvpsd
        ptapcont  mvpsc
        ntap      mvnsd
        ntapcont  mvnsc
        xres      xpolyres
        xrescont  xpc
    }

    device {
        nmos5 {
            class     mos
            gate      mvnfet
            diff      mvndiff
            diffcont  mvndc
            spice     sky130_fd_pr__nfet_g5v0d10v5
            polarity  n
            wmin      0.42
            lmin      0.50
        }
        pmos5 {
            class     mos
            gate      mvpfet
            diff      mvpdiff
            diffcont  mvpdc
            spice     sky130_fd_pr__pfet_g5v0d10v5
            polarity  p
            wmin      0.42
            lmin      0.50
        }
        mim {
            class     capacitor
            spice     sky130_fd_pr__cap_mim_m3_1
        }
        xhigh {
            class     resistor
            body      xres
            head      xrescont
            spice     sky130_fd_pr__res_xhigh_po
            widths    {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
            lmin      0.50
            l_extract 0.16
        }
    }

    rule {
        cont_size        0.17
        cont_space       0.17
        cont_gate_space  0.06
        diff_cont_enc    0.06
        poly_cont_enc    0.08
        poly_cont_diff   0.22
        poly_cont_pdiff  0.235
        gate_ext         0.13
        poly_space       0.21
        li_width         0.17
        li_space         0.17
        li_cont_enc      0.08
        mcon_size        0.17
        mcon_space       0.19
        m1_mcon_enc      0.06
        m1_width         0.14
        m1_space         0.14
        via1_size        0.26
        via1_space       0.17
        m1_via1_enc      0.03
        m2_via1_enc      0.03
        m2_width         0.14
        m2_space         0.14
        via2_size        0.28
        m2_via2_enc      0.045
        m3_via2_enc      0.025
        m3_width         0.30
        m3_space         0.30
        via3_size        0.32
        m3_via3_enc      0.03
        m4_via3_enc      0.005
        m4_width         0.30
        m4_wide_space    0.40
        mim_width        1.00
        mim_size_max     30.0
        mim_space        0.84
        m3_mim_enc       0.14
        mim_m3_space     1.34
        mim_cont_enc     0.08
        m4_mimcont_enc   0.005
        mim_via2_space   0.10
        mim_via3_space   0.08
        tap_width        0.29
        diff_tap_space   0.38
        pdiff_ntap_space 0.27
        pdiff_nwell_enc  0.33
        well_ptap_space  0.76
        tap_nwell_space  0.13
        body_nwell_space 0.20
        diff_nwell_space 0.34
        ntap_nwell_enc   0.33
        nwell_dnwell_out 0.40
        nwell_dnwell_in  1.03
        nwell_space      2.00
        dnwell_width     3.00
        pwell_tap_enc    0.00
        dnwell_ring_tap  0.13
        res_head         2.16
        res_space        0.21
        res_diff_space   0.48
        pin_length       0.50
        bus_space        0.20
        bus_offset       0.40
        bus_overhang     0.20
        gate_bus_offset  0.40
        row_space        0.50
        strap_space      0.30
        strap_offset     0.50
        ring_pin_reach   0.15
        guard_space      0.30
    }
}
