geral::cell geral_bad_kind {
    pins {A input Y output}
    stage Y nand {pulldown A}
}
