geral::cell geral_tristate_fold {
    pins {A input EN input ENB input Z output}
    stage Z tristate {data A enable EN enable_bar ENB}
}
