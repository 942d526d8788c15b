#!/bin/sh
# Sequencer bench and reset test in Icarus, printing failures and unknowns
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

fail() {
    echo "seq: $*" >&2
    exit 1
}

build() {
    top=$1
    shift
    iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@" >"$out/$top.compile.log" 2>&1 || {
        cat "$out/$top.compile.log" >&2
        fail "$top does not compile"
    }
    cat "$out/$top.compile.log" >&2
}

run() {
    top=$1
    vvp -n "$out/$top.vvp" >"$out/$top.log" 2>&1 || {
        tail -n 20 "$out/$top.log" >&2
        fail "$top failed in vvp"
    }
}

# The value of the one line "NAME = N" in a log; a missing, repeated or garbled line fails.
figure() {
    name=$1
    log=$2
    lines=$(grep -c "^$name = " "$log" || true)
    [ "$lines" = 1 ] || fail "$log has $lines lines '$name = ', not one"
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
    [ -n "$value" ] || fail "$log: unreadable line '$(grep "^$name = " "$log")'"
    echo "$value"
}

build sram_seq_tb rtl/sram_seq.sv tb/sram_macro_model.sv tb/sram_seq_tb.sv
build sram_seq_reset_tb rtl/sram_seq.sv tb/sram_seq_reset_tb.sv
run sram_seq_tb
run sram_seq_reset_tb

failures=$(figure failures "$out/sram_seq_tb.log")
checks=$(figure checks "$out/sram_seq_tb.log")
unknowns=$(figure unknowns "$out/sram_seq_reset_tb.log")
[ "$checks" -gt 0 ] || fail "the bench ran no checks"

echo "seq: $checks checks, logs in $out" >&2
echo "failures = $failures"
echo "unknowns = $unknowns"
