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
    # hvtp is one strip over the width, overhanging the top edge, with a leg
    # down at each side edge. A kit band beside the cell meets a leg over
    # 0.38 (hvtp.1), where the strip alone would meet it over 0.19.
    variable hvtp_bottom 2.53
    variable hvtp_top 2.91
    variable hvtp_leg_bottom 2.34
    variable hvtp_leg 0.38
    variable hvtp_gap 0.18         ;# hvtp.4, pfet gate to hvtp

    # DIFFUSION STRIPS
    variable ndiff_bottom 0.235    ;# n strip hangs from here
    variable pdiff_top 2.35        ;# p strip hangs from here, hvtp.4 clear of the hvtp strip
    variable nfinger_max 0.65
    variable pfinger_max 0.865
    variable width_min 0.42        ;# wmin of the kit's 1.8 V fet generators
    variable length_min 0.15
    variable ln 0.18               ;# nfet length of the reference inverter
    variable lp 0.15

    # DEVICES
    # Gates sit 0.48 apart because poly pads of neighbouring columns share
    # one row in the channel, and two 0.27 pads need 0.21 of poly spacing.
    # A riser between two pads needs li.3 to both, so its gap is 0.68.
    variable gate_pitch 0.48
    variable riser_gap 0.34        ;# pad centre to riser centre
    variable contact_gap 0.24      ;# gate centre to diffusion contact centre
    variable break_gap 0.14        ;# four across a break keep difftap.3 between end contacts
    variable poly_overhang 0.13    ;# poly.8
    variable end_margin 0.28       ;# end contact centre to cell edge, half of difftap.3 plus licon.5c

    # CONTACTS
    # One cut at the outer side of each strip keeps the channel free for li1
    # between n li1 at 0.595 and p li1 at 2.04
    variable licon 0.17
    variable ncontact_bottom 0.335 ;# li1 clears the rail by li.3
    variable pcontact_top 2.29     ;# licon.5c under the strip top
    variable ncontact_li_top 0.595 ;# holds an mcon on the 0.51 track
    variable diff_enclosure 0.06   ;# licon.5c
    variable li_overhang 0.08      ;# li.5

    # POLY PADS
    # licon.9 with psdm.5a puts the pad licon at least 0.235 under the p strip
    # and 0.11 under the kit's psdm edge
    variable pad_licon_bottom 1.075
    variable pad_poly_side 0.05    ;# licon.8
    variable pad_poly_end 0.08     ;# licon.8a
    variable pad_li_low 0.765      ;# pad li1 reaching the 0.85 track, li.3 above n li1
    variable pad_li_high 1.615     ;# pin pad li1 reaching the 1.53 track
    variable join_poly 0.15        ;# poly bar between joined columns
    variable tab_shift 0.10        ;# a moved pin pad stops this far short of its track, so its landing keeps m1.2 from the next pad's
    variable pad_li_top 1.325      ;# a pad's li1 top, and the most a pin pad under a strap may reach

    # STRAPS
    # One li1 track above the pad row joins pads of one gate net over the
    # pads between them, li.3 clear of pad li1 below and p contact li1 above
    variable strap_bottom 1.495
    variable strap_top 1.665

    # MET1
    variable met1_width 0.14
    variable met1_space 0.14
    variable mcon 0.17
    variable mcon_space 0.19
    variable mcon_side 0.03        ;# ct.4
    variable mcon_end 0.06         ;# ct.4 in one direction
    variable met1_area 0.083       ;# m1.6
    variable met1_rows {0.51 0.85 1.19 1.53 1.87 2.21}
    # Internal met1 keeps to three tracks, so the other three stay free
    # over the whole width and the pin tracks never carry another net
    variable row_n 0.51            ;# mcon row on the n contacts
    variable row_channel 0.85      ;# mcon row on pads and risers
    variable row_p 2.21            ;# mcon row on the p contacts
    variable pin_rows {1.19 1.53}

    # LI1
    variable li_width 0.17
    variable li_space 0.17

    # REFERENCE INVERTER
    # Wn at L 0.18 and Wp at L 0.15 balance an FO4 stage at the typical corner
    variable wn 0.42
    variable wp 0.86
}

proc geral::tech::snap {value} {
    # Magic's sky130A grid is 5 nm
    return [expr {round($value * 200.0) / 200.0}]
}

proc geral::tech::sites {width} {
    variable site
    return [expr {int(ceil($width / $site - 1e-9))}]
}
