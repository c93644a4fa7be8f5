geral::cell geral_bad_pin {
    pins {A input B input Y output}
    stage Y static {pulldown A}
}
