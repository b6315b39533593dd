#!/usr/bin/env bash
# lna_ctrl through the stock OpenROAD flow, with derated slack at the slow and fast corners
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${FLOW_HOME:?}" "${PDK_ROOT:?}"
export TMPDIR=/tmp

root=$(pwd)
netlist=$root/build/ctrl/lna_ctrl.v
work=$(realpath -m "$SIGNOFF_DIR")/orfs

# Netlist of make ctrl
for source in rtl/lna_ctrl.sv rtl/lna_ctrl.ys; do
    if [ ! -f "$netlist" ] || [ "$source" -nt "$netlist" ]; then
        echo "build/ctrl/lna_ctrl.v is missing or older than $source: run make ctrl" >&2
        exit 1
    fi
done

# Stock flow
# The flow runs in its own work folder, so nothing is written into FLOW_HOME
# or the project.
orfs=(make --no-print-directory --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=2)
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
if ! "${orfs[@]}" finish > make.log 2>&1; then
    tail -n 40 make.log >&2
    echo "the flow failed, see $work/make.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/lna_ctrl/base
logs=$work/logs/sky130hd/lna_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "the flow left no $file" >&2; exit 1; }
done

# Routing violations
# The detailed router's last count is the one after its final pass. Its DRC
# report is empty when the count is zero.
drc_report=$work/reports/sky130hd/lna_ctrl/base/5_route_drc.rpt
violations=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[ -n "$violations" ] || { echo "no violation count in 5_2_route.log" >&2; exit 1; }
[ -f "$drc_report" ] || { echo "the flow left no $drc_report" >&2; exit 1; }
if [ "$violations" -eq 0 ] && [ -s "$drc_report" ]; then
    echo "5_2_route.log counts no violations, but $drc_report lists some" >&2
    exit 1
fi

# Derated timing
# Each corner is timed alone in OpenSTA (openroad) on the final ODB and the
# flow's own SPEF, with that corner's Liberty from config.mk and 5% early and
# late derates on every cell and net delay. final.tcl first checks that clk
# reaches clock_gate/A alone. Any warning, such as an SDC name that matches
# nothing, fails the run.
setup=()
hold=()
slew=()
capacitance=()
fanout=()
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    lib=$("${orfs[@]}" "print-$key" | sed -n "s/^$key: //p")
    [ -f "$lib" ] || { echo "no Liberty for the $corner corner: '$lib'" >&2; exit 1; }
    if ! CORNER_LIB=$lib FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
            SDC=$root/flow/constraint.sdc \
            openroad -exit -no_init -no_splash -threads 2 "$root/flow/final.tcl" > "timing_$corner.log" 2>&1; then
        cat "timing_$corner.log" >&2
        exit 1
    fi
    if grep -E '^\[(WARNING|ERROR)' "timing_$corner.log" >&2; then
        exit 1
    fi
    setup+=("$(awk '$1 == "slack" && $2 == "setup" {print $3}' "timing_$corner.log")")
    hold+=("$(awk '$1 == "slack" && $2 == "hold" {print $3}' "timing_$corner.log")")
    slew+=("$(awk '$1 == "violations" && $2 == "slew" {print $3}' "timing_$corner.log")")
    capacitance+=("$(awk '$1 == "violations" && $2 == "capacitance" {print $3}' "timing_$corner.log")")
    fanout+=("$(awk '$1 == "violations" && $2 == "fanout" {print $3}' "timing_$corner.log")")
done

# Figures
# A slack that is not a finite number (no constrained path) fails.
worst() {
    printf '%s\n' "$@" | awk '
        !/^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ || $1 > 1e6 || $1 < -1e6 { bad = 1 }
        NR == 1 || $1 < low { low = $1 }
        END { if (bad || NR == 0) exit 1; printf "%.3f\n", low }'
}
setup_slack=$(worst "${setup[@]}") || { echo "unparsed setup slack: ${setup[*]}" >&2; exit 1; }
hold_slack=$(worst "${hold[@]}") || { echo "unparsed hold slack: ${hold[*]}" >&2; exit 1; }

# Design rule violations, the larger count of the two corners
# A count that is missing or not a whole number fails.
most() {
    printf '%s\n' "$@" | awk '
        !/^[0-9]+$/ { bad = 1 }
        NR == 1 || $1 > high { high = $1 }
        END { if (bad || NR != 2) exit 1; print high }'
}
slew_violations=$(most "${slew[@]}") || { echo "unparsed slew violations: ${slew[*]}" >&2; exit 1; }
capacitance_violations=$(most "${capacitance[@]}") || { echo "unparsed capacitance violations: ${capacitance[*]}" >&2; exit 1; }
fanout_violations=$(most "${fanout[@]}") || { echo "unparsed fanout violations: ${fanout[*]}" >&2; exit 1; }

# Area
die_area=$(sed -n 's/^\s*"finish__design__die__area": \([0-9.]*\),\?$/\1/p' "$logs/6_report.json" | tail -n 1)
[ -n "$die_area" ] || { echo "no die area in 6_report.json" >&2; exit 1; }

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $violations"
echo "slew_violations = $slew_violations"
echo "capacitance_violations = $capacitance_violations"
echo "fanout_violations = $fanout_violations"
echo "die_area_um2 = $die_area"
