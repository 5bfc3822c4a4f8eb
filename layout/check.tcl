crashbackups stop
drc off
set cell $env(CHECK_CELL)
if {[catch {
    cd build/layout
    load $cell

    # Magic's hierarchical check can crash in its interaction pass, so the
    # check runs on a flat copy, as the sign-off's own Magic run does.
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc style drc(full)
    drc euclidean on
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts [drc listall why]
        error "Magic finds $errors DRC errors"
    }
    puts "$cell: no DRC errors in the full rules"
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
