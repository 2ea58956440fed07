if {[catch {
    set cell $env(CINAUDIT_CELL)
    set view $env(CINAUDIT_VIEW)
    if {$view ni {c lvs}} {
        error "CINAUDIT_VIEW must be c or lvs, got '$view'"
    }
    if {![file exists [file join [pwd] $cell.mag]]} {
        error "no $cell.mag in [pwd]"
    }
    # load the copy in this folder, never the kit's own through the search
    # path, because Magic writes CELL.ext beside the cell it loads
    load [file join [pwd] $cell]
    select top cell
    if {$view eq "lvs"} {
        extract no capacitance
        extract no coupling
    }
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
} msg]} {
    puts "cinaudit extract: error: $msg"
    quit -noprompt
}
puts "cinaudit extract: done"
quit -noprompt
