set sizes {
    stage {
        topology nand
        sel_n {w 0.42 l 0.15}
        sel_p {w 0.42 l 0.15}
        tg_n  {w 0.42 l 0.15}
        tg_p  {w 0.42 l 0.15}
        out_n {w 0.84 l 0.15}
        out_p {w 0.84 l 0.15}
    }
}
