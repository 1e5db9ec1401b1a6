#!/usr/bin/env bash
# Icarus run of the register testbench; prints "failures = N" for signoff
set -euo pipefail
cd "$(dirname "$0")/.."

# Under signoff each run has its own folder, so parallel runs cannot share a build.
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "Error: $tool is not installed" >&2
        exit 1
    fi
done

rm -f "$out/tb_stoic_bias_regs.vvp" "$out/tb_stoic_bias_regs.log"
if ! iverilog -g2012 -Wall -o "$out/tb_stoic_bias_regs.vvp" -s tb_stoic_bias_regs \
        rtl/stoic_bias_regs.sv rtl/tb_stoic_bias_regs.sv; then
    echo "Error: iverilog could not compile the testbench" >&2
    exit 1
fi

status=0
vvp -n "$out/tb_stoic_bias_regs.vvp" >"$out/tb_stoic_bias_regs.log" 2>&1 || status=$?
grep '^FAIL ' "$out/tb_stoic_bias_regs.log" || true

# The count is trusted only from a clean exit with exactly one count line.
count=$(grep -cE '^failures = [0-9]+$' "$out/tb_stoic_bias_regs.log" || true)
last=$(grep -E '^failures = [0-9]+$' "$out/tb_stoic_bias_regs.log" | tail -n 1 || true)
if [ "$status" -ne 0 ] || [ "$count" -ne 1 ]; then
    echo "Error: the testbench did not finish (vvp exit $status); see $out/tb_stoic_bias_regs.log" >&2
    tail -n 20 "$out/tb_stoic_bias_regs.log" >&2
    exit 1
fi
echo "$last"
