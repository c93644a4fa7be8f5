namespace eval geral::tech {
    # ROW
    # The unithd site and the kit's li1 and met1 track grid
    variable height 2.72
    variable site 0.46
    variable track_x0 0.23
    variable track_dx 0.46
    variable track_y0 0.17
    variable track_dy 0.34

    # RAILS
    variable rail_met1 0.48        ;# met1 rail width, centred on the edge
    variable rail_li 0.17          ;# li1 rail width, centred on the edge

    # WELLS AND IMPLANTS
    # Edges as the kit's hd cells draw them, so abutment shows no notch
    variable nwell_bottom 1.305
    variable nwell_top 2.91
    variable nwell_overhang 0.19
    variable nsdm_bottom -0.19
    variable nsdm_top 1.015
    variable psdm_bottom 1.355
    variable psdm_top 2.91

    # DIFFUSION STRIPS
    variable ndiff_bottom 0.235    ;# n strip hangs from here
    variable pdiff_top 2.485       ;# p strip hangs from here
    variable nfinger_max 0.65
    variable pfinger_max 1.00
    variable width_min 0.42        ;# wmin of the kit's 1.8 V fet generators
    variable length 0.15

    # DEVICES
    # Gates sit 0.48 apart because poly pads of neighbouring columns share
    # one row in the channel, and two 0.27 pads need 0.21 of poly spacing
    variable gate_pitch 0.48
    variable poly_overhang 0.13    ;# poly.8
    variable end_margin 0.28       ;# end contact centre to cell edge, half of difftap.3 plus licon.5c

    # CONTACTS
    variable licon 0.17
    variable diff_contact_bottom 0.335   ;# n contacts start here so their li1 clears the rail by li.3
    variable pdiff_contact_top 2.385
    variable ndiff_contact_top_max 0.695 ;# keeps n li1 clear of the pad row
    variable pdiff_contact_bottom_min 1.585
    variable diff_enclosure 0.06   ;# licon.5c
    variable li_overhang 0.08      ;# li.5

    # POLY PADS
    # licon.9 with psdm.5a puts the pad licon at least 0.235 under the p strip
    # and 0.11 under the kit's psdm edge
    variable pad_licon_bottom 1.075
    variable pad_poly_side 0.05    ;# licon.8
    variable pad_poly_end 0.08     ;# licon.8a

    # MET1
    variable met1_width 0.14
    variable met1_space 0.14
    variable mcon 0.17
    variable mcon_space 0.19
    variable mcon_side 0.03        ;# ct.4
    variable mcon_end 0.06         ;# ct.4 in one direction
    variable met1_area 0.083       ;# m1.6
    variable met1_rows {0.51 0.85 1.19 1.53 1.87 2.21}
    variable row_n 0.51            ;# mcon row on the n contacts
    variable row_pad 1.19          ;# mcon row on the poly pads
    variable rows_p {1.87 2.21}    ;# mcon rows on the p contacts

    # LI1
    variable li_width 0.17
    variable li_space 0.17

    # REFERENCE INVERTER
    variable wn 0.42
    variable wp 1.00
}

proc geral::tech::snap {value} {
    # Magic's sky130A grid is 5 nm
    return [expr {round($value * 200.0) / 200.0}]
}

proc geral::tech::sites {width} {
    variable site
    return [expr {int(ceil($width / $site - 1e-9))}]
}
