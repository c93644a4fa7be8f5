geral::cell geral_bad_option {
    pins {A input Y output}
    stage Y static {pulldown A sise min}
}
