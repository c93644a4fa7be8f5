geral::cell geral_rdmux2i_2 {
    drive 2
    pins {A0 input A1 input S input SB input Y output}
    stage x tgate {input A0 select SB select_bar S size min}
    stage x tgate {input A1 select S select_bar SB size min}
    stage Y static {pulldown x}
}
