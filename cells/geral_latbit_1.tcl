geral::cell geral_latbit_1 {
    drive 1
    pins {D input WE input WEB input Q output}
    legal {WE ^ WEB}
    latch {enable WE enable_bar WEB data D}
    function {Q = D while WE}

    # STORAGE LOOP
    stage m tristate {data D enable WE enable_bar WEB size min}
    stage qi static {pulldown m size min}
    stage m tristate {data qi enable WEB enable_bar WE size min}

    # OUTPUT
    # Q is driven apart from the loop, so a heavy load on Q cannot undo a write
    stage Q static {pulldown m}
}
