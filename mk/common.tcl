# Shared by the project's Tcl scripts: file text and the project root

proc read_text {path} {
    if {![file isfile $path]} {error "no file $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
