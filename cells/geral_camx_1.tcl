geral::cell geral_camx_1 {
    drive 1
    pins {D input WE input WEB input SL input SLB input MATCH output}
    legal {WE ^ WEB SL ^ SLB}
    latch {enable WE enable_bar WEB data D}
    function {MATCH = !(Q & SLB | !Q & SL), Q = D while WE}

    # STORAGE LOOP
    # As in geral_latbit_1, every pfet that holds the full supply in some
    # stored state is at L = 0.18 um
    stage m tristate {data D enable WE enable_bar WEB size min lp 0.18}
    stage q static {pulldown m size min lp 0.18}
    stage m tristate {data q enable WEB enable_bar WE size min lp 0.18}

    # COMPARE
    # Every pfet holds the full supply in some held state of Q and SL, so
    # all are at L = 0.18 um. Plain W/N stacks already rise more slowly than
    # they fall, and the longer pfets slow the rise further. Pfets widened
    # to the measured stack factor (three fingers of 0.80 um) would take 23
    # sites, so the pfets keep W/N in two fingers and the nfets are narrowed
    # to one finger of 0.5 um, which slows the fall to match.
    # The series order is the schematic's.
    stage MATCH static {pulldown q*SLB+m*SL wn 0.5 lp 0.18 order written}
}
