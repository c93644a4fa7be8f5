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
    # factors ask for n 0.785 um and p 2.39 um, which would draw as two n and
    # three p fingers. The nfets take one finger at the strip limit instead
    # and the pfets keep W/N, which balances the compare in fewer columns.
    # The series order is the schematic's.
    stage MATCH static {pulldown q*SLB+m*SL wn 0.65 order written}
}
