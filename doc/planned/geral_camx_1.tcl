geral::cell geral_camx_1 {
    drive 1
    pins {D input WE input WEB input SL input SLB input MATCH output}
    stage m tristate {data D enable WE enable_bar WEB size min}
    stage q static {pulldown m size min}
    stage m tristate {data q enable WEB enable_bar WE size min}
    stage MATCH static {pulldown q*SLB+m*SL}
}
