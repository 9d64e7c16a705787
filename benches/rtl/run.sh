#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/rtl}"
mkdir -p "$build"
log="$build/tdc_encoder_tb.log"
rm -f "$build/tdc_encoder_tb.vvp" "$log"

iverilog -g2012 -Wall -Wno-timescale -o "$build/tdc_encoder_tb.vvp" \
  "$root/rtl/tdc_encoder.sv" "$root/benches/rtl/tdc_encoder_tb.sv"

# FIGURES
# A nonzero count is a figure for signoff to judge. Only a bench that did not run to its
# last line is an error here.
vvp -n "$build/tdc_encoder_tb.vvp" > "$log"
grep -E '^(FAIL|UNKNOWN) ' "$log" || true
tail -n 1 "$log" | grep -qx 'tdc_encoder_tb finished' || { echo "rtl: the bench did not finish" >&2; exit 1; }
for figure in failures reset_unknowns; do
  grep -Ex "$figure = [0-9]+" "$log" || { echo "rtl: no $figure in $log" >&2; exit 1; }
done
