#!/bin/sh
# Run one bench at one corner and follow its progress
# Usage: sh scripts/follow.sh BENCH CORNER OUT
set -u
if [ $# -ne 3 ]; then
    echo "usage: sh scripts/follow.sh BENCH CORNER OUT" >&2
    exit 2
fi
bench=$1
corner=$2
out=$3
log=$out/spec/$bench/$corner/command.log
verdict=${out%/}.rows.txt
rm -f "$log" "$verdict"

# Start signoff and follow the bench's log
# signoff keeps everything that the bench prints in command.log, written as it comes, and prints
# only the figures and the rows at the end, so the log is followed until signoff exits.
echo "follow: signoff sim signoff/reicoil.toml $bench --corner $corner --out $out"
signoff sim signoff/reicoil.toml "$bench" --corner "$corner" --out "$out" >"$verdict" 2>&1 &
run=$!
trap 'kill $run 2>/dev/null; exit 130' INT TERM
tail -n +1 -F --pid=$run "$log" 2>/dev/null
wait $run
status=$?
trap - INT TERM

# Print the rows and say what the exit status means
cat "$verdict"
if [ $status -eq 0 ]; then
    echo "follow: $bench at $corner finished and every row was met"
elif grep -q "command of bench $bench \(exited\|had not finished\)\|^SIGNOFF ERROR" "$verdict"; then
    echo "follow: $bench at $corner stopped before its figures (exit $status); the lines above say why"
else
    echo "follow: $bench at $corner finished, and signoff exited $status because a row above was missed;" \
        "signoff/pending lists the rows that are open"
fi
exit $status
