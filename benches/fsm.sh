#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fsm.sh  Icarus benches of the calibration logic for signoff
# ---------------------------------------------------------------------------
set -u

if [ -n "${SIGNOFF_DIR:-}" ]; then
    out="$SIGNOFF_DIR/icarus"
else
    out=build/fsm
fi
mkdir -p "$out" || exit 1

# build and run
if ! make --no-print-directory fsm FSM_DIR="$out" >"$out/make.log" 2>&1; then
    tail -n 30 "$out/make.log" >&2
    echo "fsm.sh: error: the Icarus benches did not build or run (log: $out/make.log)" >&2
    exit 1
fi

# A figure is printed only when both benches printed theirs exactly once.
status=0
for pair in hantrim_fsm_tb:failures hantrim_reset_tb:unknown_outputs; do
    bench="${pair%%:*}"
    figure="${pair#*:}"
    count=$(grep -c -E "^${figure} = [0-9]+\$" "$out/$bench.log")
    if [ "$count" != 1 ]; then
        echo "fsm.sh: error: $bench printed $figure $count times, not once (log: $out/$bench.log)" >&2
        status=1
    fi
done
[ "$status" = 0 ] || exit 1

grep -h -E "^(FAIL|unknown output) " "$out/hantrim_fsm_tb.log" "$out/hantrim_reset_tb.log"
grep -h -E "^(failures|unknown_outputs) = [0-9]+\$" "$out/hantrim_fsm_tb.log" "$out/hantrim_reset_tb.log"
exit 0
