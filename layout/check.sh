#!/usr/bin/env bash
set -u
magicrc=$1
cell=$2
log=build/layout/check_$cell.log
attempts=8

# Magic 8.3.629 can segfault in its DRC on arrays of MIM units, so a run that
# crashes runs again. Only a run that finishes decides, and a crash on every
# attempt fails the check. nssar_ns at b = 12 and c = 56 crashed in 5 of 16
# runs, so eight attempts leave about one check in ten thousand without a verdict.
for attempt in $(seq 1 $attempts); do
    CHECK_CELL=$cell magic -dnull -noconsole -rcfile "$magicrc" layout/check.tcl < /dev/null > "$log" 2>&1
    status=$?
    if [ $status -lt 128 ]; then
        break
    fi
    echo "$cell: Magic crashed in the DRC check with status $status, attempt $attempt of $attempts" >&2
done

if [ $status -ge 128 ]; then
    rm -f build/layout/$cell.gds
    echo "$cell: the DRC check crashed on every attempt" >&2
    exit 2
fi
if [ $status -ne 0 ] || ! grep -q "^$cell: no DRC errors" "$log"; then
    tail -n 40 "$log"
    rm -f build/layout/$cell.gds
    exit 1
fi
