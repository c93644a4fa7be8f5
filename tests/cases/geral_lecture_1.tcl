geral::cell geral_lecture_1 {
    drive 1
    pins {A input B input C input D input E input Y output}

    # F = not(AB + C(D+E)) with one finger a device, as the lecture draws it
    stage Y static {pulldown A*B+C*(D+E) size min}
}
