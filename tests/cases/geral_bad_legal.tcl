geral::cell geral_bad_legal {
    pins {D input WE input WEB input Q output}
    legal {WE ^ WEN}
    stage m tristate {data D enable WE enable_bar WEB size min}
    stage qi static {pulldown m size min}
    stage m tristate {data qi enable WEB enable_bar WE size min}
    stage Q static {pulldown m}
}
