geral::cell geral_rom1_1 {
    drive 1
    pins {RE input REB input Z output}
    legal {RE ^ REB}
    three_state {pin Z enable RE enable_bar REB}
    function {Z = 0 while RE}

    # The stored 1 is the data gate tied to VPWR, so Z is driven low
    stage bit tie {rail VPWR}
    stage Z tristate {data bit enable RE enable_bar REB}
}
