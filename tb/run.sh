#!/usr/bin/env bash
# =============================================================================
# run.sh   compiles and runs both sequencer testbenches
# =============================================================================

set -u

# model parameters, first argument
parameters=${1:-model/typical.params}
work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work" || exit 1

# Prints the bench's log to stderr and exits, so no figure is printed.
give_up() {
    echo "sequencer: $1" >&2
    [ -f "$2" ] && cat "$2" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Self-checking bench around the column model
# -----------------------------------------------------------------------------
[ -f "$parameters" ] || give_up "no parameter file $parameters" /dev/null

iverilog -g2012 -I rtl -o "$work/sequencer_tb.vvp" \
    tb/sequencer_tb.sv rtl/sequencer.sv model/saslin_column.sv > "$work/sequencer_tb.compile.log" 2>&1 \
    || give_up "sequencer_tb does not compile" "$work/sequencer_tb.compile.log"
vvp -n "$work/sequencer_tb.vvp" +saslin_column="$parameters" > "$work/sequencer_tb.log" 2>&1 \
    || give_up "sequencer_tb stopped" "$work/sequencer_tb.log"
failures=$(tail -n 1 "$work/sequencer_tb.log" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
[ -n "$failures" ] || give_up "sequencer_tb printed no failure count last" "$work/sequencer_tb.log"
unsettled=$(tail -n 2 "$work/sequencer_tb.log" | sed -n 's/^hcg_unsettled_rows = \([0-9][0-9]*\)$/\1/p')
[ -n "$unsettled" ] || give_up "sequencer_tb printed no unsettled HCG row count" "$work/sequencer_tb.log"

# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
iverilog -g2012 -I rtl -o "$work/sequencer_reset_tb.vvp" \
    tb/sequencer_reset_tb.sv rtl/sequencer.sv > "$work/sequencer_reset_tb.compile.log" 2>&1 \
    || give_up "sequencer_reset_tb does not compile" "$work/sequencer_reset_tb.compile.log"
vvp -n "$work/sequencer_reset_tb.vvp" > "$work/sequencer_reset_tb.log" 2>&1 \
    || give_up "sequencer_reset_tb stopped" "$work/sequencer_reset_tb.log"
unknown=$(tail -n 1 "$work/sequencer_reset_tb.log" | sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p')
[ -n "$unknown" ] || give_up "sequencer_reset_tb printed no unknown count last" "$work/sequencer_reset_tb.log"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
# Failed checks and unsettled HCG reads go to stderr, so stdout holds the
# figures alone.
grep -h -e '^FAIL' -e '^UNSETTLED' -e '^UNKNOWN' "$work/sequencer_tb.log" "$work/sequencer_reset_tb.log" >&2
echo "failures = $failures"
echo "hcg_unsettled_rows = $unsettled"
echo "unknown_outputs = $unknown"
