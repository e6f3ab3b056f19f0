#!/usr/bin/env bash
# knitclock_logic flow
set -euo pipefail

# Run from the project's root. Every path below counts from there or from build/flow, so
# that a copy of the project writes into its own build folder.
cd "$(dirname "$0")/.."
: "${FLOW_HOME:=/opt/orfs/flow}"
# Route on two threads, because three took 1,883 s of CPU against 1,472 s for two with the
# same settings, and the CPU of every flow run counts in the bench sum.
: "${NUM_CORES:=2}"
export FLOW_HOME NUM_CORES TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=../../flow/config.mk WORK_HOME=.)
commit=$(git rev-parse --short HEAD 2>/dev/null || echo "a tree without git")
if [ -n "$(git status --porcelain -- rtl flow 2>/dev/null)" ]; then
    commit="$commit with local changes to rtl/ or flow/"
fi

# Run the whole flow, or with "route" only its detailed routing and what follows, on the
# global route that an earlier whole run left in build/flow.
from=${1:-whole}
case $from in
    whole) run="make flow on $commit, $(date -u '+%Y-%m-%d %H:%M UTC')" ;;
    route) run="make flow from detailed routing on $commit, $(date -u '+%Y-%m-%d %H:%M UTC')" ;;
    *) echo "usage: flow/run_flow.sh [route]"; exit 2 ;;
esac
results=results/asap7/knitclock_logic/base
reports=reports/asap7/knitclock_logic/base
logs=logs/asap7/knitclock_logic/base
mkdir -p build/flow
cd build/flow
echo "== $run"

if [ "$from" = whole ]; then
    # start from an empty work folder
    rm -rf logs objects reports results ./*.rpt ./*.txt ./*.log

    # synthesise, place, build the clock tree and route
    echo "== ORFS flow (NUM_CORES=$NUM_CORES)"
    "${orfs[@]}" finish > flow.log 2>&1 || { tail -40 flow.log; echo "the ORFS flow failed, see build/flow/flow.log"; exit 1; }
else
    # keep the global route and remove everything made after it
    for file in "$results/5_1_grt.odb" "$results/5_1_grt.sdc"; do
        test -s "$file" || { echo "no $file to route from: run make flow"; exit 1; }
    done
    rm -f "$results"/5_2_* "$results"/5_3_* "$results"/5_route.* "$results"/6_* "$results"/maze.log
    rm -f "$reports"/5_* "$reports"/6_* "$logs"/5_2_* "$logs"/5_3_* "$logs"/6_* ./*.rpt ./*.txt ./*.log

    # Run each step from detailed routing on by its own target, which takes no account of
    # the earlier results' dates, so a copied work folder is not placed again.
    echo "== ORFS flow from detailed routing (NUM_CORES=$NUM_CORES)"
    "${orfs[@]}" do-5_2_route do-5_3_fillcell do-5_route do-5_route.sdc do-finish do-gds \
        > flow.log 2>&1 || { tail -40 flow.log; echo "the ORFS flow failed, see build/flow/flow.log"; exit 1; }
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.log"; do
    test -s "$file" || { echo "the flow left no $file"; exit 1; }
done

# take the library lists from the platform, apart from the flow's own repair lists
libraries() { "${orfs[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p"; }
slow=$(libraries WC_NLDM_LIB_FILES)
fast=$(libraries BC_NLDM_LIB_FILES)
typical=$(libraries TC_NLDM_LIB_FILES)
for list in "$slow" "$fast" "$typical"; do
    test -n "$list" || { echo "the platform gave an empty library list"; exit 1; }
done

# Time the routed design at one corner a session, because with several corners loaded a
# clock's latency mixes them. The SDC is read as it stands after the clock tree.
report() {
    local corner=$1 libraries=$2
    echo "== $corner corner"
    CORNER_NAME=$corner LIBRARIES="$libraries" RESULTS=$results openroad -no_init -no_splash -exit \
        > "timing_$corner.rpt" 2> "timing_$corner.log" <<'TCL'
foreach library $::env(LIBRARIES) { read_liberty $library }
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc ../../flow/knitclock_logic.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "corner $::env(CORNER_NAME)"
puts "== check_setup"
check_setup -verbose
puts "== worst slack"
puts "setup_slack_ps [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ps [sta::format_time [sta::worst_slack_cmd min] 3]"
puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
puts "== end"
TCL
    grep -E '^(setup|hold)_slack_ps' "timing_$corner.rpt"
}
report slow "$slow"
report fast "$fast"

# Report typical power at a toggle rate of 0.2 a cycle on every net but the clock's, the
# cell area and unrouted nets
echo "== typical power, area and routing check"
activity=0.2
ACTIVITY=$activity LIBRARIES="$typical" RESULTS=$results openroad -no_init -no_splash -exit \
    > design_check.rpt 2> design_check.log <<'TCL'
foreach library $::env(LIBRARIES) { read_liberty $library }
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc ../../flow/knitclock_logic.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]

puts "== power"
puts "activity $::env(ACTIVITY)"
set_power_activity -global -activity $::env(ACTIVITY)
report_power -digits 6

puts "== area"
set area 0.0
set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    set area [expr {$area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
    incr cells
}
puts [format "logic_cells %d" $cells]
puts [format "logic_area_um2 %.3f" $area]

puts "== unrouted"
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
puts "== end"
TCL

# keep the flow's last constraints, which hold the derates it repaired against
cp "$results/6_final.sdc" final.sdc

# write the routed logic power for the lock bench
power=$(awk '/^Total/ { print $5 * 1000; exit }' design_check.rpt)
test -n "$power" || { echo "no total power in build/flow/design_check.rpt"; exit 1; }
{
    echo "logic_power_mw = $power"
    echo "activity = $activity"
    echo "report = build/flow/design_check.rpt"
    echo "run = $run"
} > logic_power.txt.new

# record the CPU of this run, children included
times > times.txt
cpu=$(awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/); print user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' times.txt)
{
    echo "cpu_s = $cpu"
    echo "run = $run"
} > flow_cpu.txt
mv logic_power.txt.new logic_power.txt
echo "== logic power $power mW at activity $activity, flow CPU $cpu s"
