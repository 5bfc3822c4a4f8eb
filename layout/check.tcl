crashbackups stop
drc off
if {[catch {
    cd build/layout
    load nssar_ns

    # Magic's hierarchical check can crash in its interaction pass, so the
    # check runs on a flat copy, as the sign-off's own Magic run does.
    flatten nssar_ns_flat
    load nssar_ns_flat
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
    puts "nssar_ns: no DRC errors in the full rules"
} message]} {
    puts stderr "nssar_ns: $message"
    exit 1
}
quit -noprompt
