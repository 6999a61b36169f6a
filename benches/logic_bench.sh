#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# logic_bench.sh : Icarus runs of the sequencer benches
# -----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

mode=${1:-}
params=tests/cases/model_params_typ.txt

case "$mode" in
    sequencer)
        sources=(benches/sequencer_tb.sv model/toktally_model.sv rtl/toktally_sequencer.sv)
        plusargs=("+model_params=$params")
        figure=failures
        ;;
    reset)
        sources=(benches/sequencer_reset_tb.sv rtl/toktally_sequencer.sv)
        plusargs=()
        figure=unknown_outputs
        ;;
    *)
        echo "usage: $0 sequencer|reset" >&2
        exit 2
        ;;
esac

# tools and inputs
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
for file in "${sources[@]}" ${plusargs:+"$params"}; do
    test -s "$file" || { echo "missing file: $file" >&2; exit 1; }
done

run_dir=${SIGNOFF_DIR:-build/work/sequencer/$mode}
mkdir -p "$run_dir"
image=$run_dir/$mode.vvp
log=$run_dir/$mode.log
rm -f "$image" "$log"

# compile and run
if ! iverilog -g2012 -o "$image" "${sources[@]}" > "$run_dir/compile.log" 2>&1; then
    cat "$run_dir/compile.log" >&2
    echo "$mode: compile failed" >&2
    exit 1
fi

status=0
vvp -n "$image" ${plusargs[@]+"${plusargs[@]}"} > "$log" 2>&1 || status=$?
grep -v "^$figure = " "$log" || true
if [ "$status" -ne 0 ]; then
    echo "$mode: simulation exited with status $status" >&2
    exit 1
fi

# The figure must be printed exactly once, as a whole number.
lines=$(grep -c "^$figure = " "$log" || true)
if [ "$lines" -ne 1 ] || ! grep -Eq "^$figure = [0-9]+$" "$log"; then
    echo "$mode: $lines '$figure' lines in $log, not one whole number" >&2
    exit 1
fi
grep "^$figure = " "$log"
