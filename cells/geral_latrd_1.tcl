geral::cell geral_latrd_1 {
    drive 1
    pins {D input WE input WEB input RE input REB input Z output}
    legal {WE ^ WEB RE ^ REB}
    latch {enable WE enable_bar WEB data D}
    three_state {pin Z enable RE enable_bar REB}
    function {Z = !Q while RE, Q = D while WE}

    # STORAGE LOOP
    stage m tristate {data D enable WE enable_bar WEB size min}
    stage q static {pulldown m size min}
    stage m tristate {data q enable WEB enable_bar WE size min}

    # READ PORT
    stage Z tristate {data q enable RE enable_bar REB}
}
