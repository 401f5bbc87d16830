if {[catch {
    source [file join [file dirname [file normalize [info script]]] sacora_mdac1.tcl]
    set size [draw_sacora_mdac1]
    puts "sacora_mdac1: [format {%.2f x %.2f um} [dict get $size width] [dict get $size height]]"
    gds write sacora_mdac1.gds
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
