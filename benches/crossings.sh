#!/usr/bin/env bash
# Runs the short benches at the crossings of benches/crossings.toml and gathers every figure,
# met or not, into doc/crossings.csv.
set -u
cd "$(dirname "$0")/.."

corners=$(sed -n 's/^name = "\([a-z_]*\)"$/\1/p' benches/crossings.toml)
benches="reg loop startup recovery erramp psrr"
out=doc/crossings.csv
{
    echo "# Written by benches/crossings.sh from signoff sim runs at the crossings of benches/crossings.toml."
    echo "# The erramp_fz rows apply only to the corner each names, so their entries here are not judged."
    echo "# The netlist column is the sign-off command's label: every run simulates jial_core as extracted by Magic, and the other cells from their schematics."
    echo "row,where,value,unit,netlist"
} > "$out"
status=0
for corner in $corners; do
    for bench in $benches; do
        log="build/crossings/$corner.$bench.log"
        values="build/signoff/jial-crossings.sim.$bench/spec/values.csv"
        mkdir -p build/crossings

        # a failed run must not leave the previous bench's figures behind
        rm -f "$values"
        signoff sim benches/crossings.toml "$bench" --corner "$corner" > "$log" 2>&1 || status=1
        tail -n +2 "$values" >> "$out" || status=1
        grep -E "^row .*(missed|not measured)" "$log"
    done
done
exit $status
