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
    # Plain W/N stacks rise more slowly than they fall. The measured stack
    # factors ask for n 0.785 um, which has no legal two-finger split, so the
    # nfets take one finger at the strip limit and the pfets keep W/N.
    stage MATCH static {pulldown q*SLB+m*SL wn 0.65}
}
