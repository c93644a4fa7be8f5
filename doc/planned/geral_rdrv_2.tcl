geral::cell geral_rdrv_2 {
    drive 2
    pins {A input RE input REB input Z output}
    stage Z tristate {data A enable RE enable_bar REB}
}
