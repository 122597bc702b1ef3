#!/bin/sh
# ---------------------------------------------------------------------------
# logic.sh   SAR control testbenches in Icarus
# ---------------------------------------------------------------------------
set -eu

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# Reset test of the bare control, comparator unknown throughout
iverilog -g2012 -s sar_tb -o "$folder/sar_tb.vvp" rtl/quacol_sar.sv tests/sar_tb.sv
vvp -n "$folder/sar_tb.vvp" +mode=reset > "$folder/reset.log"

# Self-checking testbench around the model
iverilog -g2012 -s logic_tb -o "$folder/logic_tb.vvp" \
    rtl/quacol_sar.sv model/quacol_model.sv benches/logic_tb.sv
vvp -n "$folder/logic_tb.vvp" > "$folder/logic.log"

# Each log must hold its figure exactly once
figure() {
    count=$(grep -c "^$1 = [0-9][0-9]*\$" "$2" || true)
    if [ "$count" != 1 ]; then
        echo "logic: $2 holds $count lines of $1" >&2
        return 1
    fi
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"
}

reset_failures=$(figure failures "$folder/reset.log")
reset_unknowns=$(figure reset_unknowns "$folder/reset.log")
model_failures=$(figure failures "$folder/logic.log")
model_unknowns=$(figure reset_unknowns "$folder/logic.log")

grep -h '^FAIL' "$folder/reset.log" "$folder/logic.log" || true
echo "failures = $((reset_failures + model_failures))"
echo "reset_unknowns = $((reset_unknowns + model_unknowns))"
