# Magic writes CELL.ext beside the cell it loads, so cinaudit::extract_cell
# runs this on a copy of the kit's CELL.mag, with CINAUDIT_CELL and
# CINAUDIT_VIEW (c: C-only with coupling, lvs: no capacitance) set.

if {[catch {
    set cell $env(CINAUDIT_CELL)
    set view $env(CINAUDIT_VIEW)
    if {$view ni {c lvs}} {
        error "CINAUDIT_VIEW must be c or lvs, got '$view'"
    }
    if {![file exists [file join [pwd] $cell.mag]]} {
        error "no $cell.mag in [pwd]"
    }
    # the copy in this folder, never the kit's own by the search path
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
