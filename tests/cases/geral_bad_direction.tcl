geral::cell geral_bad_direction {
    pins {A input Y ouput}
    stage Y static {pulldown A}
}
