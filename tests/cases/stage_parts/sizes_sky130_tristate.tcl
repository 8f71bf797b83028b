set sizes {
    stage {
        topology tristate
        sel_n {w 0.42 l 0.15}
        sel_p {w 0.42 l 0.15}
        in_n  {w 0.84 l 0.15}
        in_p  {w 0.84 l 0.15}
        en_n  {w 0.84 l 0.15}
        en_p  {w 0.84 l 0.15}
    }
}
