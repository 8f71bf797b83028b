# design/sky130/sizes.tcl with the matched delay's element of the stage choice
set sizes {
    stage {
        sel_n    {w 0.42 l 0.15}
        sel_p    {w 0.42 l 0.15}
        tg_n     {w 0.42 l 0.15}
        tg_p     {w 0.42 l 0.15}
        out_n    {w 0.42 l 0.15}
        out_p    {w 2.52 l 0.15}
    }
    arbiter {
        sense_n  {w 2.10 l 0.30}
        sense_p  {w 0.42 l 0.15}
        drive_n  {w 0.84 l 0.15}
        drive_p  {w 5.04 l 0.15}
        latch_n  {w 2.00 l 0.15}
        latch_p  {w 1.30 l 0.15}
        out_n    {w 0.42 l 0.15}
        out_p    {w 0.84 l 0.15}
    }
    delay {
        carry_n   {w 0.42 l 4.00}
        carry_p   {w 0.42 l 0.15}
        restore_n {w 0.42 l 0.15}
        restore_p {w 1.26 l 0.15}
    }
}
