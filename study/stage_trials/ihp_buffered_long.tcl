set sizes {
    stage {
        topology tg_buffered
        sel_n    {w 0.15 l 0.13}
        sel_p    {w 0.15 l 0.13}
        tg_n     {w 0.15 l 0.13}
        tg_p     {w 0.15 l 0.26}
        out_n    {w 0.15 l 0.26}
        out_p    {w 0.90 l 0.13}
        in_n     {w 0.30 l 0.13}
        in_p     {w 0.15 l 0.13}
    }
    arbiter {
        sense_n  {w 1.00 l 0.26}
        sense_p  {w 0.15 l 0.13}
        drive_n  {w 0.30 l 0.13}
        drive_p  {w 1.80 l 0.13}
        latch_n  {w 1.50 l 0.13}
        latch_p  {w 0.60 l 0.13}
        out_n    {w 0.15 l 0.13}
        out_p    {w 0.3 l 0.13}
    }
    delay {
        carry_n   {w 0.30 l 4.00}
        carry_p   {w 0.30 l 0.13}
        restore_n {w 0.30 l 0.13}
        restore_p {w 0.45 l 0.13}
    }
}
