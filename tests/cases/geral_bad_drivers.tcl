geral::cell geral_bad_drivers {
    pins {A input B input E input EB input Y output}
    stage Y tristate {data A enable E enable_bar EB}
    stage Y static {pulldown B}
}
