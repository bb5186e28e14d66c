#!/usr/bin/env bash
set -euo pipefail

if [[ ! -f rtl/encoder.sv || ! -f rtl/tb/encoder_bench.sv || ! -f rtl/tb/encoder_reset.sv ]]; then
    echo "encoder_bench: run from the project root; rtl/encoder.sv or rtl/tb/*.sv not found" >&2
    exit 1
fi

out="${SIGNOFF_DIR:-}"
if [[ -z "$out" ]]; then
    out="$(mktemp -d "${TMPDIR:-/tmp}/encoder_bench.XXXXXX")"
fi
mkdir -p "$out"

# one figure line, exactly once, as a whole number; prints it or fails
figure() {
    local name="$1" log="$2" lines
    lines="$(grep -E "^${name} = [0-9]+\$" "$log" || true)"
    if [[ -z "$lines" || "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]]; then
        echo "encoder_bench: no single '${name} = N' line in $log" >&2
        exit 1
    fi
    printf '%s\n' "$lines"
}

run() {
    local top="$1"
    iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" rtl/encoder.sv "rtl/tb/$top.sv" \
        > "$out/$top.compile.log" 2>&1 || {
        cat "$out/$top.compile.log" >&2
        echo "encoder_bench: compile of $top failed" >&2
        exit 1
    }
    timeout 120 vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1 || {
        cat "$out/$top.log" >&2
        echo "encoder_bench: simulation of $top failed" >&2
        exit 1
    }
    # diagnostics to stderr, so that stdout holds only the figures
    grep -vE '^[a-z_]+ = ' "$out/$top.log" >&2 || true
}

run encoder_bench
run encoder_reset

figure failures "$out/encoder_bench.log"
figure unknown_outputs "$out/encoder_reset.log"

reset_errors="$(figure reset_code_errors "$out/encoder_reset.log")"
if [[ "$reset_errors" != "reset_code_errors = 0" ]]; then
    echo "encoder_bench: $reset_errors (output bits known as 1 while rst_n is low)" >&2
    exit 1
fi
