set sizes {
    stage {
        sel_n {w 0.42 l 0.15}
        sel_p {w 0.42 l 0.15}
        tg_n  {w 0.42 l 0.15}
        tg_p  {w 0.42 l 0.15}
        out_n {w 0.42 l 0.15}
        out_p {w 0.84 l 0.15}
    }
    arbiter {
        sense_n {w 0.42 l 0.15}
        sense_p {w 0.42 l 0.15}
        drive_n {w 0.42 l 0.15}
        drive_p {w 0.42 l 0.15}
        latch_n {w 0.42 l 0.145}
        latch_p {w 0.42 l 0.15}
        out_n   {w 0.42 l 0.15}
        out_p   {w 0.42 l 0.15}
    }
}
