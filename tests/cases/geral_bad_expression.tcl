geral::cell geral_bad_expression {
    pins {A input B input Y output}
    stage Y static {pulldown {A+*B}}
}
