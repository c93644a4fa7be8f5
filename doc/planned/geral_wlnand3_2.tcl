geral::cell geral_wlnand3_2 {
    drive 2
    pins {A input B input C input Y output}
    stage Y static {pulldown A*B*C}
}
