#!/usr/bin/env bash
# Bazring logic flow: bench `flow` (command bench, signoff/bazring.toml).
# Runs the stock OpenROAD flow (ORFS, $FLOW_HOME, platform ihp-sg13g2) on
# bazring_logic with flow/config.mk and flow/constraint.sdc, from scratch in
# build/flow/ (nothing else is written), on 2 threads; then on the final
# routed design:
#   - OpenSTA, one session for each Liberty corner (slow: 1.08 V, 125 C;
#     fast: 1.32 V, -40 C) with only its own Liberty: the committed SDC read
#     again, the flow's extracted parasitics (6_final.spef, OpenRCX with the
#     platform's rules), clocks propagated; worst setup and hold slack,
#     recovery and removal included; check_setup must find no unconstrained
#     endpoint, no unclocked register and no loop, and any warning fails;
#   - the kit's KLayout DRC (libs.tech/klayout/tech/drc/run_drc.py, maximal
#     rule set and antenna rules, one thread) on the final GDS, without the
#     density rules: those hold for the whole chip after its fill, not for a
#     block of 0.01 mm2. The GDS must hold vias on Via1 to Via4.
# Prints: setup_slack_ns, hold_slack_ns (worst over both corners), the same
# for each corner, drc_violations (kit DRC), route_drc_violations (the
# router's own final count), period_ns (the ring clock's, from the SDC read),
# cells and area_um2 (standard cells, fill and tap cells excluded), flow_s.
# Exits non-zero if a step fails or a figure can't be read.
# Usage, from the project root: bash flow/run.sh   (about 5 minutes)
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
RES=$OUT/results/ihp-sg13g2/bazring_logic/base
REP=$OUT/reports/ihp-sg13g2/bazring_logic/base
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib

rm -rf "$OUT/logs" "$OUT/objects" "$OUT/reports" "$OUT/results" "$OUT/drc"
mkdir -p "$OUT"
cd "$OUT"
t0=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" NUM_CORES=2 finish \
        > "$OUT/flow.log" 2>&1; then
    tail -30 "$OUT/flow.log"; echo "flow: ORFS failed (build/flow/flow.log)"; exit 1
fi
t1=$(date +%s)
for f in 6_final.odb 6_final.spef 6_final.gds; do
    test -s "$RES/$f" || { echo "flow: $f missing"; exit 1; }
done

# --- timing on the final routed design --------------------------------------
# one OpenSTA session for each corner, with only that corner's Liberty
for c in slow fast; do
    case $c in
        slow) lib=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    cat > "$OUT/sta_$c.tcl" <<TCL
read_liberty $lib
read_db $RES/6_final.odb
read_sdc $ROOT/flow/constraint.sdc
read_spef $RES/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "period_ns = [format %.4f [get_property [get_clocks ring_clk] period]]"
set n 0
set a 0.0
foreach inst [get_cells *] {
    set m [get_property \$inst ref_name]
    if {[regexp {^sg13g2_(fill|decap)} \$m]} continue
    incr n
    set a [expr {\$a + [get_property [get_lib_cells */\$m] area]}]
}
puts "cells = \$n"
puts "area_um2 = [format %.1f \$a]"
TCL
    openroad -no_init -no_splash -threads 2 -exit "$OUT/sta_$c.tcl" > "$OUT/sta_$c.log" 2>&1 \
        || { tail -20 "$OUT/sta_$c.log"; echo "flow: OpenSTA failed (build/flow/sta_$c.log)"; exit 1; }
    if grep -E '^(Warning|Error)|STA-[0-9]+' "$OUT/sta_$c.log" | grep -q .; then
        grep -E '^(Warning|Error)|STA-[0-9]+' "$OUT/sta_$c.log" | head
        echo "flow: OpenSTA warned (build/flow/sta_$c.log)"; exit 1
    fi
done
fig() { # file name: the value printed as "name = value"
    local v; v=$(sed -n "s/^$2 = \([-0-9.e+]*\)$/\1/p" "$1" | tail -1)
    [[ -n $v ]] || { echo "flow: figure $2 not found in $1"; exit 1; }
    echo "$v"
}
wslack() { # file max|min
    local v; v=$(sed -n "s/^worst slack $2 \([-0-9.e+]*\)$/\1/p" "$1" | tail -1)
    [[ -n $v ]] || { echo "flow: worst $2 slack not found in $1"; exit 1; }
    echo "$v"
}
ss=$(wslack "$OUT/sta_slow.log" max); sf=$(wslack "$OUT/sta_fast.log" max)
hs=$(wslack "$OUT/sta_slow.log" min); hf=$(wslack "$OUT/sta_fast.log" min)
period=$(fig "$OUT/sta_slow.log" period_ns)
cells=$(fig "$OUT/sta_slow.log" cells); area=$(fig "$OUT/sta_slow.log" area_um2)

# --- DRC ------------------------------------------------------------------------
mkdir -p "$OUT/drc"
python3 - "$RES/6_final.gds" <<'PY' || { echo "flow: the final GDS holds no vias"; exit 1; }
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cell()
for name, (l, d) in {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}.items():
    li = ly.find_layer(l, d)
    n = 0 if li is None else sum(1 for _ in top.begin_shapes_rec(li))
    if n == 0:
        sys.exit(f"no shapes on {name}")
PY
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path "$RES/6_final.gds" \
    --topcell bazring_logic --run_dir "$OUT/drc" --mp 1 --no_density --antenna > "$OUT/drc.log" 2>&1 || true
grep -q 'KLayout DRC run for maximum ruleSet completed' "$OUT/drc.log" \
    || { tail -20 "$OUT/drc.log"; echo "flow: kit DRC did not complete (build/flow/drc.log)"; exit 1; }
grep -q 'Completed running Antenna checks' "$OUT/drc.log" \
    || { echo "flow: kit antenna check did not complete (build/flow/drc.log)"; exit 1; }
ls "$OUT/drc/"*_full.lyrdb > /dev/null 2>&1 || { echo "flow: no DRC result database"; exit 1; }
drc=$(cat "$OUT/drc/"*.lyrdb | grep -c '<item>' || true)
rdrc=$(grep -c -i 'violation type' "$REP/5_route_drc.rpt" || true)
test -f "$REP/5_route_drc.rpt" || { echo "flow: router DRC report missing"; exit 1; }
t2=$(date +%s)

min() { python3 -c "import sys; print(min(float(a) for a in sys.argv[1:]))" "$@"; }
echo "setup_slack_slow_ns = $ss"
echo "setup_slack_fast_ns = $sf"
echo "hold_slack_slow_ns = $hs"
echo "hold_slack_fast_ns = $hf"
echo "cells = $cells"
echo "area_um2 = $area"
echo "route_drc_violations = $rdrc"
echo "flow_s = $((t1 - t0))"
echo "checks_s = $((t2 - t1))"
echo "period_ns = $period"
echo "drc_violations = $drc"
echo "hold_slack_ns = $(min "$hs" "$hf")"
echo "setup_slack_ns = $(min "$ss" "$sf")"
