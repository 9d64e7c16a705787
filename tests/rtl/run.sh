#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"

iverilog -g2012 -Wall -Wno-timescale -o "$build/tdc_encoder_tb.vvp" \
  "$root/rtl/tdc_encoder.sv" "$root/tests/rtl/tdc_encoder_tb.sv"

status=0
vvp -n "$build/tdc_encoder_tb.vvp" > "$build/tdc_encoder_tb.log" || status=$?
cat "$build/tdc_encoder_tb.log"
[ "$status" -eq 0 ] || exit "$status"

# A bench that stops early prints no closing line
grep -Eq '^[0-9]+ passed, 0 failed$' "$build/tdc_encoder_tb.log"
