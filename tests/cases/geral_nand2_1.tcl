geral::cell geral_nand2_1 {
    drive 1
    pins {A input B input Y output}
    stage Y static {pulldown A*B}
}
