#!/usr/bin/env bash
# Icarus run of the register testbench on the routed netlist; prints "failures = N" for signoff
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/gate}
mkdir -p "$out"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "Error: $tool is not installed" >&2
        exit 1
    fi
done

models=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
if [ ! -f "$models/sky130_fd_sc_hd.v" ] || [ ! -f "$models/primitives.v" ]; then
    echo "Error: the kit's cell models are not under $models" >&2
    exit 1
fi

# routed netlist, built here unless a current one is there
if ! bash rtl/flow.sh; then
    echo "Error: the flow did not give a routed netlist" >&2
    exit 1
fi
netlist=build/flow/results/sky130hd/stoic_bias_regs/base/6_final.v
if [ ! -s "$netlist" ]; then
    echo "Error: $netlist is missing" >&2
    exit 1
fi

# The kit's functional models with no unit delay, as the tool notes give them: this run checks the
# routed netlist's logic against the testbench, and its timing comes from the flow's STA. With
# UNIT_DELAY=#1, which only the flip-flops take, PCODE moves in the same 1 ns step as the reset
# case's check and that case reads the old code.
rm -f "$out/tb_gate.vvp" "$out/tb_gate.log"
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$out/tb_gate.vvp" -s tb_stoic_bias_regs \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" rtl/tb_stoic_bias_regs.sv \
        >"$out/iverilog.log" 2>&1; then
    echo "Error: iverilog could not compile the routed netlist with the testbench" >&2
    tail -n 20 "$out/iverilog.log" >&2
    exit 1
fi

status=0
vvp -n "$out/tb_gate.vvp" >"$out/tb_gate.log" 2>&1 || status=$?
grep '^FAIL ' "$out/tb_gate.log" || true

# The count is trusted only from a clean exit with exactly one count line.
count=$(grep -cE '^failures = [0-9]+$' "$out/tb_gate.log" || true)
last=$(grep -E '^failures = [0-9]+$' "$out/tb_gate.log" | tail -n 1 || true)
if [ "$status" -ne 0 ] || [ "$count" -ne 1 ]; then
    echo "Error: the testbench did not finish (vvp exit $status); see $out/tb_gate.log" >&2
    tail -n 20 "$out/tb_gate.log" >&2
    exit 1
fi
echo "$last"
