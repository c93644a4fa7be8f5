geral::cell geral_bad_drives_input {
    pins {A input B input Y output}
    stage Y static {pulldown A*B}
    stage B static {pulldown A}
}
