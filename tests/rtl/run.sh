#!/usr/bin/env bash
# ------------------------------------------------------------
# run.sh: lint, synthesis check, unit benches and cosim smoke
# ------------------------------------------------------------
set -u
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
OUT="$ROOT/build/rtl"
mkdir -p "$OUT"
cd "$ROOT"

passed=0
failed=0

# Icarus prints a 'sorry' for every part-select inside always_comb; it only
# widens the sensitivity list, so those lines are dropped from the logs.
quiet_icarus() {
    grep -v "sorry: constant selects in always_\* processes" || true
}

tally() {
    local log="$1"
    local p f
    p=$(grep -c "^PASS " "$log")
    f=$(grep -c "^FAIL " "$log")
    grep "^FAIL " "$log"
    passed=$((passed + p))
    failed=$((failed + f))
    echo "$2: $p passed, $f failed, ${3} s"
}

fail_bench() {
    echo "FAIL $1: $2"
    failed=$((failed + 1))
}

# ------------------------------------------------------------
# lint and synthesis
# ------------------------------------------------------------
if verilator --lint-only -Wall --timing --top-module quadclock_cosim rtl/quadclock_cosim.v model/blocks/host.v rtl/*.sv \
        > "$OUT/lint.log" 2>&1; then
    echo "PASS verilator_lint"
    passed=$((passed + 1))
else
    fail_bench verilator_lint "see $OUT/lint.log"
fi

if yosys -p "read_slang rtl/*.sv --top quadclock_logic; synth -top quadclock_logic; check -assert; select -assert-none t:\$dlatch t:\$_DLATCH_*; stat" \
        > "$OUT/yosys.log" 2>&1; then
    echo "PASS yosys_synth_no_latch ($(grep -m1 -E '^ +[0-9]+ +cells$' "$OUT/yosys.log" | awk '{print $1}') cells)"
    passed=$((passed + 1))
else
    fail_bench yosys_synth_no_latch "see $OUT/yosys.log"
fi

# ------------------------------------------------------------
# unit benches in Icarus
# ------------------------------------------------------------
declare -A SOURCES=(
    [tb_fdc]="rtl/fdc.sv"
    [tb_r2]="tests/rtl/loop_model.sv rtl/fdc.sv"
    [tb_loop_filter]="rtl/loop_filter.sv"
    [tb_dco_control]="rtl/dco_control.sv"
    [tb_gear_control]="rtl/gear_control.sv"
    [tb_registers]="rtl/registers.sv"
    [tb_freq_counter]="rtl/freq_counter.sv rtl/synchroniser.sv"
    [tb_arithmetic]="rtl/arithmetic.sv"
    [tb_decision_average]="rtl/decision_average.sv"
    [tb_track]="tests/rtl/track_unit.sv $(echo rtl/*.sv)"
    [tb_reset]="$(echo rtl/*.sv)"
    [tb_output_gate]="$(echo rtl/*.sv)"
)

for bench in tb_fdc tb_r2 tb_loop_filter tb_dco_control tb_gear_control tb_registers tb_freq_counter \
             tb_arithmetic tb_decision_average tb_track tb_reset tb_output_gate; do
    start=$(date +%s.%N)
    rm -f "$OUT/$bench.vvp"
    iverilog -g2012 -I tests/rtl -s "$bench" -o "$OUT/$bench.vvp" "tests/rtl/$bench.sv" ${SOURCES[$bench]} \
        2>&1 | quiet_icarus > "$OUT/$bench.compile.log"
    if [ ! -s "$OUT/$bench.vvp" ] || grep -q -E "error:|syntax error" "$OUT/$bench.compile.log"; then
        fail_bench "$bench" "does not compile, see $OUT/$bench.compile.log"
        continue
    fi
    vvp -n "$OUT/$bench.vvp" > "$OUT/$bench.log" 2>&1
    if ! grep -q "^$bench: .* passed, .* failed" "$OUT/$bench.log"; then
        fail_bench "$bench" "did not finish, see $OUT/$bench.log"
        continue
    fi
    tally "$OUT/$bench.log" "$bench" "$(printf '%.1f' "$(echo "$(date +%s.%N) - $start" | bc)")"
done
grep -h "^reset_unknowns" "$OUT/tb_reset.log" 2>/dev/null

# ------------------------------------------------------------
# co-simulation through ngspice
# ------------------------------------------------------------
start=$(date +%s.%N)
python3 tests/rtl/cosim_smoke.py > "$OUT/cosim_smoke.log" 2>&1
if grep -q "^cosim_smoke: .* passed" "$OUT/cosim_smoke.log"; then
    tally "$OUT/cosim_smoke.log" cosim_smoke "$(printf '%.1f' "$(echo "$(date +%s.%N) - $start" | bc)")"
    grep -h "^compile_s" "$OUT/cosim_smoke.log"
else
    fail_bench cosim_smoke "did not finish, see $OUT/cosim_smoke.log"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
