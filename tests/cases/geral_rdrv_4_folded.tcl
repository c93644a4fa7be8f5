geral::cell geral_rdrv_4_folded {
    drive 4
    pins {A input RE input REB input Z output}
    stage Z tristate {data A enable RE enable_bar REB}
}
