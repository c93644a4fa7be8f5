geral::cell geral_pair_1 {
    drive 2
    pins {A input RE input REB input Z output}
    legal {RE ^ REB}
    three_state {pin Z enable RE enable_bar REB}

    # A three-state inverter as a NAND and NOR pre-driver and an output
    # pair: P = A and N = A while RE is high, P = 1 and N = 0 while it is low
    stage Ab static {pulldown A size min}
    stage P static {pulldown Ab*RE size min}
    stage N static {pulldown Ab+REB size min}
    stage Z pair {pullup P pulldown N}
}
