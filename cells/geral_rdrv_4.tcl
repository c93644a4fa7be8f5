geral::cell geral_rdrv_4 {
    drive 4
    pins {A input RE input REB input Z output}
    legal {RE ^ REB}
    three_state {pin Z enable RE enable_bar REB}
    function {Z = !A while RE}

    # PRE-DRIVER
    # A NAND and a NOR of minimum devices turn the output pair on one at a
    # time, so the drive-4 devices are single stacks. Their nfets are as
    # wide as the output fingers, 0.56 um, because the generator draws no
    # step between widths in one strip.
    # The NOR keeps REB next to its output. Its inner node then stays
    # charged from VPWR while the driver is off, which speeds the slower
    # enable edge (Z falling).
    # Every pfet holds the full supply in some held state, so none is at
    # L = 0.15 um, which drew about 1.3 nA with Z held low
    stage an static {pulldown A size min wn 0.56 lp 0.18}
    stage up static {pulldown an*RE size min wn 0.56 lp 0.18}
    stage down static {pulldown REB+an size min wn 0.56 lp 0.18 order written}

    # OUTPUT PAIR
    # The pull-up is at L = 0.20 um. At 0.18 um its 2.58 um of pfet kept the
    # cell at three times ebufn_4's leakage, and the slower rise also
    # evens out the enable arc, whose fall through the NOR was the slow edge.
    stage Z pair {pullup up pulldown down lp 0.20}
}
