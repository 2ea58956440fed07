# cinaudit's extraction of one cell, a Magic 8.3 script. cinaudit::extract_cell
# runs it in a folder under build/extract/ that holds a copy of the kit's
# CELL.mag, with the kit's magicrc:
#   magic -dnull -noconsole -rcfile .../sky130A.magicrc extract.tcl
# The environment names the cell and the view:
#   CINAUDIT_CELL  the cell
#   CINAUDIT_VIEW  c    C-only with coupling: Magic's default extractor options,
#                       every capacitor kept (cthresh 0)
#                  lvs  no capacitance and no coupling, the view netgen compares
# Magic writes CELL.ext beside the copy it loads and ext2spice writes
# CELL.spice there; cinaudit orders the ports and renames the nodes after.
# The last line printed is "cinaudit extract: done" only when every step ran.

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
