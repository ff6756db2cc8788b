#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log
cores=${NUM_CORES:-2}
seed=1

# abc hangs on a dumb terminal with a long TMPDIR
export TMPDIR=/tmp

# the gui build of openroad saves the final images, and qt keeps its runtime files here
export XDG_RUNTIME_DIR=$work/runtime
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

fail() {
    echo "flow: $1" >&2
    [ -f "$log" ] && tail -n 30 "$log" >&2
    exit 1
}

# run-time scripts
cat > "$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat > "$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

cat > "$work/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores" OR_SEED="$seed" \
    finish > "$log" 2>&1 || fail "ORFS stopped (log $log)"

results=$work/results/ihp-sg13g2/sar/base
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done

# detailed router violations
metrics=$work/logs/ihp-sg13g2/sar/base/5_2_route.json
[ -s "$metrics" ] || fail "missing $metrics"
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$metrics")
[ -n "$violations" ] || fail "no violation count in $metrics"

# timing, one corner an openroad process
cat > "$work/timing.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(SAR_SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -violators
check_setup -verbose
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"

# code_in against the rise of load
report_checks -from [get_ports {code_in[*]}] -path_delay min_max -format full_clock_expanded
foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -from [get_ports {code_in[*]}] -path_delay $delay -group_path_count 1]
    if {[llength $paths] > 0} {
        puts "code_in_$check = [expr {$code_in_window - [get_property [lindex $paths 0] slack]}]"
    }
}
EOF

lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
    case $corner in
        slow) corner_lib=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) corner_lib=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER_LIB=$corner_lib RESULTS=$results SAR_SDC=$root/flow/sar.sdc \
        openroad -no_init -exit "$work/timing.tcl" > "$work/timing_$corner.log" 2>&1 ||
        { log=$work/timing_$corner.log; fail "timing at $corner stopped"; }
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack = \(-\{0,1\}[0-9][0-9.e+-]*\)\$/\1/p" "$work/timing_$corner.log")
        [ -n "$value" ] || { log=$work/timing_$corner.log; fail "no $check slack at $corner"; }
        # worst_slack gives 1e30 where no path is constrained
        awk -v v="$value" 'BEGIN { exit !(v < 1e6) }' || fail "no constrained $check path at $corner"
        eval "${check}_$corner=\$value"
    done
    for check in setup hold; do
        value=$(sed -n "s/^code_in_${check} = \(-\{0,1\}[0-9][0-9.e+-]*\)\$/\1/p" "$work/timing_$corner.log")
        [ -n "$value" ] || { log=$work/timing_$corner.log; fail "no code_in $check path at $corner"; }
        eval "code_${check}_$corner=\$value"
    done
done

# figures
awk -v ss="$setup_slow" -v sf="$setup_fast" -v hs="$hold_slow" -v hf="$hold_fast" -v drc="$violations" \
    -v cs="$code_setup_slow" -v cf="$code_setup_fast" -v ch="$code_hold_slow" -v cg="$code_hold_fast" 'BEGIN {
    printf "setup_slack_slow_ns = %.4f\n", ss
    printf "setup_slack_fast_ns = %.4f\n", sf
    printf "hold_slack_slow_ns = %.4f\n", hs
    printf "hold_slack_fast_ns = %.4f\n", hf
    printf "setup_slack_ns = %.4f\n", (ss < sf ? ss : sf)
    printf "hold_slack_ns = %.4f\n", (hs < hf ? hs : hf)
    printf "violations = %d\n", drc
    printf "code_in_setup_slow_ns = %.4f\n", cs
    printf "code_in_setup_fast_ns = %.4f\n", cf
    printf "code_in_hold_slow_ns = %.4f\n", ch
    printf "code_in_hold_fast_ns = %.4f\n", cg
    printf "code_in_setup_ns = %.4f\n", (cs > cf ? cs : cf)
    printf "code_in_hold_ns = %.4f\n", (ch > cg ? ch : cg)
}'
