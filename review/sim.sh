#!/usr/bin/env bash
# Runs review benches through signoff sim and records what they print in review/results/
set -euo pipefail

config=review/review.toml
results=review/results

fail() {
    echo "status: FAILED, $*" >>"$file"
    echo "$0: $id failed, $*" >&2
    exit 1
}

action=$1
id=$2
file=$results/$id.txt
mkdir -p "$results"

case $action in
start)
    {
        echo "# $id, design-review runs on the schematic netlists"
        echo "# netlists (md5):"
        md5sum build/netlist/*.spice cells/rnet.spice | sed 's/^/#   /'
    } >"$file"
    ;;

run)
    folder=$3
    benches=$4
    corners=$5
    shift 5
    out=build/signoff/review.$folder
    # word splitting of $benches is wanted here
    # shellcheck disable=SC2086
    command=(signoff sim "$config" $benches --corner "$corners" -j 1 --out "$out" "$@")
    echo >>"$file"
    echo "\$ ${command[*]}" >>"$file"
    start=$SECONDS
    if ! output=$("${command[@]}" 2>&1); then
        echo "$output" >>"$file"
        fail "signoff sim exited with an error"
    fi
    echo "$output" >>"$file"
    echo "# $((SECONDS - start)) s" >>"$file"

    # signoff sim exits 0 even when ngspice fails, so its output and logs are read
    if grep -q -e 'ngspice:' -e '=none' -e 'gave no value' <<<"$output"; then
        fail "a run gave an ngspice error or no value"
    fi
    for bench in $benches; do
        for corner in ${corners//,/ }; do
            grep -q "^$bench $corner[: ]" <<<"$output" || fail "no figures from $bench at $corner"
        done
    done
    logs=$(find "$out/spec" -name run.log)
    [ -n "$logs" ] || fail "no run logs in $out"
    # a failed measure only leaves a line in the log, and a failed operating point turns into a transient one
    # shellcheck disable=SC2086
    if grep -l -e 'Error' -e ' failed' -e 'Transient op' $logs >/dev/null; then
        # shellcheck disable=SC2086
        fail "errors in $(grep -l -e 'Error' -e ' failed' -e 'Transient op' $logs | head -3 | tr '\n' ' ')"
    fi
    ;;

sigma)
    folder=$3
    bench=$4
    figure=$5
    samples=$6
    out=build/signoff/review.$folder
    values=$(cat "$out"/spec/"$bench"/*_sample_*/run.log 2>/dev/null |
        awk -v name="$figure" '$1 == name && $2 == "=" { print $3 }')
    count=$(grep -c . <<<"$values" || true)
    [ "$count" -eq "$samples" ] || fail "$count of $samples samples of $figure in $out"
    awk -v name="$figure" -v folder="$folder" '
        { sum += $1; squares += $1 * $1; n++ }
        END {
            mean = sum / n
            sigma = sqrt((squares - n * mean * mean) / (n - 1))
            printf "%s %s: samples = %d, mean = %.4g, sigma = %.4g, mean - 3 sigma = %.4g, mean + 3 sigma = %.4g\n",
                folder, name, n, mean, sigma, mean - 3 * sigma, mean + 3 * sigma
        }' <<<"$values" >>"$file"
    ;;

mismatch)
    folder=$3
    expect=$4
    out=build/signoff/review.$folder
    cells=$(find "$out/spec" -name cells.spice)
    [ -n "$cells" ] || fail "no cell netlists in $out"
    for netlist in $cells; do
        count=$(grep -c 'mm_ok=0' "$netlist" || true)
        case $expect in
        frozen) [ "$count" -gt 0 ] || fail "$netlist has no mm_ok=0" ;;
        full) [ "$count" -eq 0 ] || fail "$netlist has $count mm_ok=0" ;;
        esac
    done
    echo "$folder: $(wc -w <<<"$cells") sample netlists checked, mismatch $expect" >>"$file"
    ;;

done)
    echo >>"$file"
    echo "status: complete" >>"$file"
    ;;

*)
    cat >&2 <<EOF
usage: $0 start ID
       $0 run ID FOLDER "BENCH ..." CORNERS [signoff sim options]
       $0 sigma ID FOLDER BENCH FIGURE SAMPLES
       $0 mismatch ID FOLDER frozen|full
       $0 done ID
EOF
    exit 2
    ;;
esac
