source [file join [file dirname [info script]] topsal_stage.tcl]

proc topsal_dummy {sizes} {
    topsal_stage $sizes dummy
}
