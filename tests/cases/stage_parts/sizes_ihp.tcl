set sizes {
    stage {
        sel_n {w 0.15 l 0.13}
        sel_p {w 0.15 l 0.13}
        tg_n  {w 0.15 l 0.13}
        tg_p  {w 0.15 l 0.13}
        out_n {w 0.30 l 0.13}
        out_p {w 0.30 l 0.13}
    }
}
