geral::cell geral_wldrv_4 {
    drive 4
    pins {A input WL output WLB output}
    stage WLB static {pulldown A}
    stage WL static {pulldown WLB}
}
