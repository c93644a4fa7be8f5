geral::cell geral_latrd_1 {
    drive 1
    pins {D input WE input WEB input RE input REB input Z output}
    legal {WE ^ WEB RE ^ REB}
    latch {enable WE enable_bar WEB data D}
    three_state {pin Z enable RE enable_bar REB}
    function {Z = !Q while RE, Q = D while WE}

    # STORAGE LOOP
    # Every pfet that holds the full supply in some stored state is at
    # L = 0.18 um, which leaks about fifty times less than 0.15 um. The
    # loop's pfet stacks are weaker than W/N predicts, so m rises more slowly
    # than it falls, and q's nfet has two fingers to make up the slow edge.
    stage m tristate {data D enable WE enable_bar WEB size min lp 0.18}
    stage q static {pulldown m size min lp 0.18 wn 0.84}
    stage m tristate {data q enable WEB enable_bar WE size min lp 0.18}

    # READ PORT
    # Its pfets are stacked under REB, so they keep L = 0.15 um
    stage Z tristate {data q enable RE enable_bar REB stacks separate}
}
