# Every device at the kit's minimum, and the stage's output pfet and the launch buffer's drive pfet at twice it, so that each of their two fingers is at the minimum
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
        latch_n {w 0.42 l 0.15}
        latch_p {w 0.42 l 0.15}
        out_n   {w 0.42 l 0.15}
        out_p   {w 0.42 l 0.15}
    }
    delay {
        carry_n   {w 0.42 l 0.15}
        carry_p   {w 0.42 l 0.15}
        restore_n {w 0.42 l 0.15}
        restore_p {w 0.42 l 0.15}
        output_n  {w 0.42 l 0.15}
        output_p  {w 0.42 l 0.15}
        inverters 2
    }
    ffxor {
        bit_n    {w 0.42 l 0.15}
        bit_p    {w 0.42 l 0.15}
        input_n  {w 0.42 l 0.15}
        input_p  {w 0.42 l 0.15}
        pass_n   {w 0.42 l 0.15}
        pass_p   {w 0.42 l 0.15}
        buffer_n {w 0.42 l 0.15}
        buffer_p {w 0.42 l 0.15}
    }
    launch {
        first_n {w 0.42 l 0.15}
        first_p {w 0.42 l 0.15}
        drive_n {w 0.42 l 0.15}
        drive_p {w 0.84 l 0.15}
    }
}
