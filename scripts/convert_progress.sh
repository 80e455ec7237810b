#!/usr/bin/env bash
# runs COMMAND with its output in LOG and prints a line of progress every STEP seconds from
# the conversion's run folder, since signoff keeps the bench's own output until the bench ends
set -u
if (($# < 4)); then
    echo "usage: convert_progress.sh RUN_FOLDER LOG STEP COMMAND..." >&2
    exit 2
fi
folder=$1
log=$2
step=$3
shift 3
case "$step" in
    ''|*[!0-9]*|0) echo "convert_progress.sh: step must be a whole number of seconds, not '$step'" >&2; exit 2 ;;
esac

stage() {
    local run
    run=$(ls -d "$folder"/spec/conversion/*/ 2>/dev/null | head -n 1)
    if [ -z "$run" ]; then
        echo "netlists"
    elif [ -e "$run/conversion.dat" ]; then
        echo "block simulations and model"
    elif grep -qs "Initial Transient Solution" "$run/ngspice.log"; then
        echo "transistor transient"
    else
        echo "operating point"
    fi
}

"$@" > "$log" 2>&1 &
command=$!
start=$SECONDS
while kill -0 "$command" 2>/dev/null; do
    sleep "$step" &
    wait $! 2>/dev/null
    kill -0 "$command" 2>/dev/null || break
    echo "convert: $(( (SECONDS - start) / 60 )) min, $(stage)"
done
wait "$command"
