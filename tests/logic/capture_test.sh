#!/bin/sh
# ----------------------------------------------------------------------------
# capture_test.sh : strobe-domain capture bench, product and planted bug
# ----------------------------------------------------------------------------
# Run from the project root.

bench=tb/bq_capture_tb.sv
modules="bq_rx_deser.sv bq_strobe.sv bq_fifo.sv bq_sync.sv"
fault=tests/faults/bq_capture_bank_o_early.patch
late_reader=tests/faults/bq_strobe_late_reader.patch
lanes=2
count=64

# A read must lead the write that overwrites its slot by a whole entry. The product's lead is
# exactly that at the phases where the synchroniser sees a write just after a word clock edge.
least_margin=10000
symbols=$((lanes * count * 16))
passed=0
failed=0
missed=0

# ============================================================================
# Helpers
# ============================================================================

pass() {
    echo "ok   $1"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $1"
    [ -n "$2" ] && sed 's/^/    /' "$2"
    failed=$((failed + 1))
}

# A listed miss is printed and counted, and does not fail the test.
miss() {
    echo "MISS $1"
    missed=$((missed + 1))
}

# simulate RTL NAME CLOCK_TO_Q_E CLOCK_TO_Q_O BANK_SLIP [WORD_PHASE]: the log is left in $work/NAME.log
simulate() {
    log=$work/$2.log
    if ! iverilog -g2012 -s bq_capture_tb -o "$work/$2.vvp" \
            -Pbq_capture_tb.LANES=$lanes -Pbq_capture_tb.COUNT=$count \
            -Pbq_capture_tb.CLOCK_TO_Q_E=$3 -Pbq_capture_tb.CLOCK_TO_Q_O=$4 -Pbq_capture_tb.BANK_SLIP=$5 \
            -Pbq_capture_tb.WORD_PHASE=${6:-200} \
            $bench $(for module in $modules; do echo "$1/$module"; done) > "$work/$2.build" 2>&1; then
        { cat "$work/$2.build"; echo "iverilog failed"; } > "$log"
        return 2
    fi
    vvp -n "$work/$2.vvp" > "$log" 2>&1
}

figure() {
    sed -n "s/^$1 = \(-*[0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

# product NAME CLOCK_TO_Q_E CLOCK_TO_Q_O BANK_SLIP [WORD_PHASE]: every symbol checked and none wrong
product() {
    simulate rtl "$@"
    status=$?
    checked=$(figure capture_symbols_checked "$log")
    errors=$(figure capture_errors "$log")
    margin=$(figure capture_fifo_margin_ps "$log")
    if [ "$status" -eq 2 ]; then
        fail "$1: bench not built" "$log"
    elif [ "$status" -ne 0 ]; then
        fail "$1: exit $status" "$log"
    elif [ "$checked" != "$symbols" ] || [ "$errors" != 0 ]; then
        fail "$1: ${checked:-no} symbols checked, ${errors:-no} errors" "$log"
    elif [ -z "$margin" ] || [ "$margin" -lt "$least_margin" ]; then
        fail "$1: FIFO read ${margin:-no} ps ahead of its slot's overwrite, less than $least_margin" "$log"
    else
        pass "$1: $checked symbols, 0 errors, alignment $(figure capture_alignment "$log"), FIFO margin $margin ps"
        touch "$work/$1.passed"
    fi
}

# planted NAME PRODUCT_CASE CLOCK_TO_Q_E CLOCK_TO_Q_O BANK_SLIP: the early bank O must be seen.
# A failure of the patched copy tells the fault apart only where the product passed the same case.
# With listed set, a case that does not catch the fault is a listed miss.
planted() {
    name=$1 reference=$2
    shift 2
    simulate "$work/copy/rtl" "$name" "$@"
    status=$?
    errors=$(figure capture_errors "$log")
    if [ ! -f "$work/$reference.passed" ]; then
        fail "$name: product case $reference failed, so this case cannot tell the fault apart"
    elif [ "$status" -eq 2 ]; then
        fail "$name: patched copy not built" "$log"
    elif [ "$status" -ne 0 ] && grep -q '^FATAL' "$log"; then
        pass "$name: caught, $(grep -m 1 '^FATAL' "$log" | sed 's/^FATAL: [^:]*:[0-9]*: //')"
    elif [ -n "$errors" ] && [ "$errors" -gt 0 ]; then
        pass "$name: caught, $errors errors"
    elif [ -n "$listed" ]; then
        miss "$name: not caught, exit $status, ${errors:-no} errors ($listed)"
    else
        fail "$name: not caught, exit $status, ${errors:-no} errors" "$log"
    fi
}

# planted_margin NAME PRODUCT_CASE CLOCK_TO_Q_E CLOCK_TO_Q_O BANK_SLIP WORD_PHASE: the late reader's
# copy must show a FIFO margin under a whole entry.
planted_margin() {
    name=$1 reference=$2
    shift 2
    simulate "$work/late/rtl" "$name" "$@"
    status=$?
    margin=$(figure capture_fifo_margin_ps "$log")
    if [ ! -f "$work/$reference.passed" ]; then
        fail "$name: product case $reference failed, so this case cannot tell the fault apart"
    elif [ "$status" -eq 2 ]; then
        fail "$name: patched copy not built" "$log"
    elif [ -n "$margin" ] && [ "$margin" -lt "$least_margin" ]; then
        pass "$name: caught, FIFO margin $margin ps"
    else
        fail "$name: not caught, exit $status, FIFO margin ${margin:-none} ps" "$log"
    fi
}

# same NAME FIRST SECOND: both runs' entries start at the same sent symbol
same() {
    first=$(figure capture_alignment "$work/$2.log")
    second=$(figure capture_alignment "$work/$3.log")
    if [ -n "$first" ] && [ "$first" -ge 0 ] && [ "$first" = "$second" ]; then
        pass "$1: $2 and $3 both at symbol $first"
    else
        fail "$1: $2 at ${first:-none}, $3 at ${second:-none}"
    fi
}

# ============================================================================
# Setup
# ============================================================================

for tool in iverilog vvp patch; do
    if ! command -v $tool > /dev/null; then
        echo "FAIL: $tool not found"
        exit 1
    fi
done

for patch_file in "$fault" "$late_reader"; do
    if [ ! -f "$patch_file" ]; then
        echo "FAIL: $patch_file not found"
        exit 1
    fi
done

# The planted bug goes into a copy of the logic, never into rtl/
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/copy"
cp -r rtl "$work/copy/"
mkdir -p "$work/late"
cp -r rtl "$work/late/"
for pair in "copy:$fault" "late:$late_reader"; do
    if ! patch -p1 -s -d "$work/${pair%%:*}" -i "$PWD/${pair#*:}" > "$work/patch.log" 2>&1; then
        echo "FAIL: ${pair#*:} does not apply"
        sed 's/^/    /' "$work/patch.log"
        exit 1
    fi
done

# ============================================================================
# Cases
# ============================================================================

# Slicer clock-to-q on both banks: latest settled at slow and earliest at fast, from the slicer timing
# bench (clean-clone run of commit 5061a84, schematic)
product slow      900 900 0
product fast      250 250 0
product slow_slip 900 900 1
product fast_slip 250 250 1

# The FIFO's reader against every phase of the word clock, in steps of half a strobe period
for phase in 1 625 1250 1875 2500 3125 3750 4375 5000 5625 6250 6875 7500 8125 8750 9375; do
    product "phase_$phase" 900 900 0 "$phase"
done

# A capture edge inside the clock-to-q range would move the alignment between corners
same alignment      slow fast
same alignment_slip slow_slip fast_slip

# Bank O read half a period early. Past half a strobe period of clock-to-q the rising edge after
# the intended falling one takes the same symbol, so at slow the fault is a listed miss.
listed=
planted early_bank_o_fast      fast      250 250 0
planted early_bank_o_fast_slip fast_slip 250 250 1
listed="a clock-to-q past half a strobe period hides the early edge"
planted early_bank_o_slow      slow      900 900 0
planted early_bank_o_slow_slip slow_slip 900 900 1
listed=

# The reader one entry late
planted_margin late_reader_phase_1250 phase_1250 900 900 0 1250
planted_margin late_reader_phase_5000 phase_5000 900 900 0 5000

echo "capture: $passed passed, $failed failed, $missed listed misses"
[ "$failed" -eq 0 ]
