#!/usr/bin/env bash
# Bazring logic flow: bench `flow` (command bench, signoff/bazring.toml).
# Runs the stock OpenROAD flow (ORFS, $FLOW_HOME, platform ihp-sg13g2) on
# bazring_logic with flow/config.mk (metal fill on: USE_FILL with the
# project's rules (flow/fill.py rules), Metal1 to Metal5 over the whole die
# by flow/fill_die.tcl) and flow/constraint.sdc, from scratch in build/flow/ (nothing
# else is written), on 2 threads; then on the final routed design:
#   - the kit's filler (libs.tech/klayout/tech/scripts/filler.py, where it
#     lies: Activ, GatPoly, Metal1..5, TopMetal1..2) on 6_final.gds, inside a
#     frame on EdgeSeal that flow/fill.py draws round the die box and takes
#     out again: build/flow/6_final_filled.gds;
#   - OpenRCX again (platform rules) with every metal fill box of the filled
#     GDS as a wire of a ground net (OpenRCX ignores fill): 6_filled.spef;
#   - OpenSTA, one session for each Liberty corner (slow: 1.08 V, 125 C;
#     fast: 1.32 V, -40 C) with only its own Liberty: the committed SDC read
#     again, 6_filled.spef, clocks propagated; worst setup and hold slack,
#     recovery and removal included; check_setup must find no unconstrained
#     endpoint, no unclocked register and no loop, and any warning fails;
#   - the kit's KLayout DRC (libs.tech/klayout/tech/drc/run_drc.py: main
#     tables, maximal rule set, antenna and density rules; one deck at a time
#     on 2 threads) on the filled GDS. The GDS must hold vias on Via1 to Via4.
# Prints: setup_slack_ns, hold_slack_ns (worst over both corners), the same
# for each corner, drc_violations (every item of the kit DRC, density rules
# included), density_violations (those of the density deck's rules alone),
# drc_rule_NAME for each rule with items, route_drc_violations (the router's
# own final count), net_cap_pf and net_cap_filled_pf (signal nets' total
# capacitance without and with the fill), period_ns (the ring clock's, from
# the SDC read), cells and area_um2 (standard cells, fill and tap cells
# excluded), flow_s, checks_s.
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

rm -rf "$OUT/logs" "$OUT/objects" "$OUT/reports" "$OUT/results" "$OUT/drc" \
    "$OUT"/6_final_filled.gds "$OUT"/6_filled.spef "$OUT"/fill_* "$OUT"/drc_count.txt
mkdir -p "$OUT"
cd "$OUT"
# the project's fill rules, from the platform's fill.json where it lies (flow/config.mk)
python3 "$ROOT/flow/fill.py" rules "$FLOW_HOME/platforms/ihp-sg13g2/fill.json" \
    "$OUT/rules_fill_core.json" "$OUT/rules_fill_die.json"
t0=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" NUM_CORES=2 finish \
        > "$OUT/flow.log" 2>&1; then
    tail -30 "$OUT/flow.log"; echo "flow: ORFS failed (build/flow/flow.log)"; exit 1
fi
t1=$(date +%s)
for f in 6_final.odb 6_final.spef 6_final.gds; do
    test -s "$RES/$f" || { echo "flow: $f missing"; exit 1; }
done
# the GDS merge must have found every cell's LEF (else mirrored rows shift)
if grep -q 'not found in LEF' "$OUT/logs/ihp-sg13g2/bazring_logic/base/6_1_merge.log"; then
    echo "flow: the GDS merge missed LEF macros (6_1_merge.log)"; exit 1
fi

# --- fill ---------------------------------------------------------------------
# The flow's metal fill (USE_FILL, rules from flow/fill.py, flow/fill_die.tcl)
# is in 6_final.gds. The kit's filler (scripts/filler.py, run where it lies) adds
# Activ, GatPoly, Metal1..5 and TopMetal fill inside a seal ring's holes: a
# frame on EdgeSeal just outside the die box gives it the block, and is taken
# out again. Result: build/flow/6_final_filled.gds.
python3 "$ROOT/flow/fill.py" frame "$RES/6_final.gds" "$OUT/fill_framed.gds" \
    || { echo "flow: fill frame failed"; exit 1; }
PDK=ihp-sg13g2 KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" \
    klayout -n sg13g2 -zz -r "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py" \
    -rd output_file="$OUT/fill_kit.gds" "$OUT/fill_framed.gds" > "$OUT/fill.log" 2>&1 \
    || { tail -20 "$OUT/fill.log"; echo "flow: kit filler failed (build/flow/fill.log)"; exit 1; }
for a in ActGatP Metal TopMetal; do
    grep -q "Start filling $a" "$OUT/fill.log" || { echo "flow: kit filler skipped $a"; exit 1; }
done
python3 "$ROOT/flow/fill.py" strip "$OUT/fill_kit.gds" "$OUT/6_final_filled.gds" \
    "$OUT/fill_boxes.txt" >> "$OUT/fill.log" 2>&1 \
    || { tail -5 "$OUT/fill.log"; echo "flow: filled GDS check failed (build/flow/fill.log)"; exit 1; }
rm -f "$OUT/fill_framed.gds" "$OUT/fill_kit.gds"

# --- extraction with the fill -------------------------------------------------
# OpenRCX does not see fill (the flow's 6_final.spef is the same with and
# without it). Every metal fill box of the filled GDS goes into a copy of
# 6_final.odb as a special wire of a ground net, and OpenRCX extracts again
# with the platform's rules: grounded fill bounds the floating fill's load.
cat > "$OUT/rcx_fill.tcl" <<TCL
read_db $RES/6_final.odb
set block [ord::get_db_block]
set tech [ord::get_db_tech]
if {[\$block getDefUnits] != 1000} { error "DEF units [\$block getDefUnits], not 1000" }
set net [odb::dbNet_create \$block bazring_fill_bound]
\$net setSpecial
\$net setSigType GROUND
set sw [odb::dbSWire_create \$net ROUTED]
set fh [open $OUT/fill_boxes.txt]
set n 0
while {[gets \$fh line] >= 0} {
    lassign \$line name x1 y1 x2 y2
    set layer [\$tech findLayer \$name]
    if {\$layer eq "NULL" || \$layer eq ""} { error "no layer \$name" }
    odb::dbSBox_create \$sw \$layer \$x1 \$y1 \$x2 \$y2 STRIPE
    incr n
}
close \$fh
puts "fill_boxes_read = \$n"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
write_spef $OUT/6_filled.spef
TCL
openroad -no_init -no_splash -threads 2 -exit "$OUT/rcx_fill.tcl" > "$OUT/rcx_fill.log" 2>&1 \
    || { tail -20 "$OUT/rcx_fill.log"; echo "flow: extraction with fill failed (build/flow/rcx_fill.log)"; exit 1; }
test -s "$OUT/6_filled.spef" || { echo "flow: 6_filled.spef missing"; exit 1; }
nbox=$(sed -n 's/^metal_fill_boxes = //p' "$OUT/fill.log")
[[ -n $nbox && $nbox == "$(sed -n 's/^fill_boxes_read = //p' "$OUT/rcx_fill.log")" ]] \
    || { echo "flow: the extraction did not read every fill box"; exit 1; }
spefcap() { awk '/^\*C_UNIT/{u=$3} /^\*D_NET/{s+=$3} END{if (u != "PF") exit 1; printf "%.4f\n", s}' "$1" \
    || { echo "flow: $1: capacitance unit not PF"; exit 1; }; }
cap=$(spefcap "$RES/6_final.spef"); capf=$(spefcap "$OUT/6_filled.spef")

# --- timing on the final routed design, with the fill ------------------------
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
read_spef $OUT/6_filled.spef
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
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path "$OUT/6_final_filled.gds" \
    --topcell bazring_logic --run_dir "$OUT/drc" --mp 1 --density_thr 2 --antenna \
    > "$OUT/drc.log" 2>&1 || true
grep -q 'KLayout DRC run for maximum ruleSet completed' "$OUT/drc.log" \
    || { tail -20 "$OUT/drc.log"; echo "flow: kit DRC did not complete (build/flow/drc.log)"; exit 1; }
for d in Antenna Density Sg13g2_maximal; do
    grep -q "Completed running $d checks" "$OUT/drc.log" \
        || { echo "flow: kit $d check did not complete (build/flow/drc.log)"; exit 1; }
done
dlog=$OUT/drc/6_final_filled_bazring_logic_density.log
grep -q 'KLayout DRC run for density table completed' "$dlog" \
    || { echo "flow: kit density deck did not complete ($dlog)"; exit 1; }
full=$OUT/drc/6_final_filled_bazring_logic_full.lyrdb
test -s "$full" || { echo "flow: no DRC result database"; exit 1; }
python3 "$ROOT/flow/drc_count.py" "$full" "$dlog" > "$OUT/drc_count.txt" \
    || { echo "flow: DRC count failed"; exit 1; }
drc=$(fig "$OUT/drc_count.txt" drc_violations)
dens=$(fig "$OUT/drc_count.txt" density_violations)
[[ $drc == "$(grep -c '<item>' "$full")" ]] || { echo "flow: DRC counts disagree"; exit 1; }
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
echo "net_cap_pf = $cap"
echo "net_cap_filled_pf = $capf"
echo "flow_s = $((t1 - t0))"
echo "checks_s = $((t2 - t1))"
echo "period_ns = $period"
grep '^drc_rule_' "$OUT/drc_count.txt" || true
echo "density_violations = $dens"
echo "drc_violations = $drc"
echo "hold_slack_ns = $(min "$hs" "$hf")"
echo "setup_slack_ns = $(min "$ss" "$sf")"
