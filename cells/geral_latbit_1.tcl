geral::cell geral_latbit_1 {
    drive 1
    pins {D input WE input WEB input Q output}
    legal {WE ^ WEB}
    latch {enable WE enable_bar WEB data D}
    function {Q = D while WE}

    # STORAGE LOOP
    # Every pfet that holds the full supply in some stored state is at
    # L = 0.18 um, which leaks about fifty times less than 0.15 um
    stage m tristate {data D enable WE enable_bar WEB size min lp 0.18}
    stage qi static {pulldown m size min lp 0.18}
    stage m tristate {data qi enable WEB enable_bar WE size min lp 0.18}

    # OUTPUT
    # Q is driven apart from the loop, so a heavy load on Q cannot undo a write.
    # The loop's pfet stacks are weaker than W/N predicts, so m rises more
    # slowly than it falls. A 0.65 um nfet on Q makes up the slow edge.
    stage Q static {pulldown m lp 0.18 wn 0.65}
}
