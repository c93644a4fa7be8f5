geral::cell geral_rom0_1 {
    drive 1
    pins {RE input REB input Z output}
    legal {RE ^ REB}
    three_state {pin Z enable RE enable_bar REB}
    function {Z = 1 while RE}

    # The stored 0 is the data gate tied to VGND, so Z is driven high
    stage bit tie {rail VGND}
    stage Z tristate {data bit enable RE enable_bar REB}
}
