#!/bin/sh
# Build the d_cosim library of the test-mode harness
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
library="$out/testmode_harness.so"

# Start from an empty folder, since vlnggen stops on a stale inputs.h
rm -rf "$out"
mkdir -p "$out"
cd "$out"

echo "build_cosim: verilating rtl/sram32x8_tmctl.sv and benches/testmode_harness.sv"
ngspice vlnggen -- --top-module testmode_harness \
    "$root/rtl/sram32x8_tmctl.sv" "$root/benches/testmode_harness.sv" > vlnggen.log 2>&1 || true

# Check for the library itself, because vlnggen exits 0 after a failed build.
# vlnggen names it after the first .v source, so .sv sources leave it as .so.
if [ ! -f .so ]; then
    echo "build_cosim: vlnggen made no library, see $out/vlnggen.log" >&2
    tail -n 20 vlnggen.log >&2
    exit 1
fi
mv .so "$library"
echo "build_cosim: wrote $library"
