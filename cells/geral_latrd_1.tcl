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
    # Both pfets hold the full supply in some state, q while the port
    # drives Z low and REB while the port is off and another driver holds
    # Z low, so both are at L = 0.18 um. That slows the rise of Z, and the
    # nfets are one stack of 0.5 um in place of two of 0.42 um to slow the
    # fall to match.
    stage Z tristate {data q enable RE enable_bar REB lp 0.18 wn 0.5 stacks separate}
}
