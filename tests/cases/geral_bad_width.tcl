geral::cell geral_bad_width {
    pins {A input Y output}
    stage Y static {pulldown A wn 0.30}
}
