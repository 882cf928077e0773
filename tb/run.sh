#!/bin/sh
cd "$(dirname "$0")/.." || exit 1
out="${SIGNOFF_DIR:-build}/counter_tb"
mkdir -p "$out" || exit 1

# BUILD AND RUN
simulate() {
    name=$1
    shift
    rm -f "$out/$name.vvp" "$out/$name.log"
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@"; then
        echo "$name: iverilog failed" >&2
        exit 1
    fi
    if ! vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
        cat "$out/$name.log" >&2
        echo "$name: vvp failed" >&2
        exit 1
    fi
    grep '^FAIL' "$out/$name.log" >&2
}

# FIGURES
require_figure() {
    lines=$(grep -c "^$1 = [0-9][0-9]*\$" "$2")
    if [ "$lines" != 1 ]; then
        echo "$2: expected one '$1' line, found $lines" >&2
        exit 1
    fi
}

simulate vfc_counter_tb tb/vfc_counter_tb.sv rtl/vfc_counter.sv model/vfc_model.sv
simulate vfc_counter_reset_tb tb/vfc_counter_reset_tb.sv rtl/vfc_counter.sv

require_figure failures "$out/vfc_counter_tb.log"
require_figure unknown_outputs "$out/vfc_counter_reset_tb.log"
grep -h -e '^failures = ' -e '^unknown_outputs = ' "$out/vfc_counter_tb.log" "$out/vfc_counter_reset_tb.log"
