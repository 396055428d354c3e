#!/bin/sh
# ----------------------------------------------------------------------------
# channel_check_test.sh : known answers for channel_check
# ----------------------------------------------------------------------------
# Run from the project root. CHANNEL_CHECK names the binary under test.

tool=${CHANNEL_CHECK:-build/bin/channel_check}
cases=tests/cases
failures=0

# expect NAME CODE PATTERN ARGS...: exit code and a line of the output
expect() {
    name=$1 code=$2 pattern=$3
    shift 3
    output=$("$tool" "$@" 2>&1)
    status=$?
    if [ "$status" -ne "$code" ]; then
        echo "FAIL $name: exit $status, expected $code"
        echo "$output" | sed 's/^/    /'
        failures=$((failures + 1))
    elif ! echo "$output" | grep -Eq "$pattern"; then
        echo "FAIL $name: no line matching '$pattern'"
        echo "$output" | sed 's/^/    /'
        failures=$((failures + 1))
    else
        echo "ok   $name"
    fi
}

if [ ! -x "$tool" ]; then
    echo "FAIL: $tool not built"
    exit 1
fi

# Gain 0.5 and 200 ps delay: the input pulse, halved and delayed
expect delay_half     0 '^loss_db_800mhz = 6\.02'        $cases/channel_delay.ac $cases/channel_delay_half.pulse
expect delay_half_rms 0 '^pulse_rms_diff_pct = 0\.0[0-9]' $cases/channel_delay.ac $cases/channel_delay_half.pulse

# Wrong responses
expect double         1 'disagrees'                      $cases/channel_delay.ac $cases/channel_delay_double.pulse
expect inverted       1 'disagrees'                      $cases/channel_delay.ac $cases/channel_delay_inverted.pulse
expect late           1 'disagrees'                      $cases/channel_delay.ac $cases/channel_delay_late.pulse

# Bad files
expect garbled        2 'garbled\.ac:40: not a number'   $cases/channel_garbled.ac $cases/channel_delay_half.pulse
expect truncated      2 'truncated\.pulse:100: expected' $cases/channel_delay.ac $cases/channel_truncated.pulse
expect missing        2 'cannot open'                    $cases/channel_delay.ac $cases/channel_missing.pulse
expect usage          2 'usage'                          $cases/channel_delay.ac

if [ "$failures" -ne 0 ]; then
    echo "$failures channel_check case(s) failed"
    exit 1
fi
echo "channel_check: all cases passed"
