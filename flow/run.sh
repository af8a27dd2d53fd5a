#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   logta_ctrl through the stock flow on sky130hd
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
start=$SECONDS

# Yosys's abc hangs with a long TMPDIR, so it is reset here.
export TMPDIR=/tmp
export RESULTS_DIR=$work/results/sky130hd/logta_ctrl/base
export LOG_DIR=$work/logs/sky130hd/logta_ctrl/base
export REPORT_DIR=$work/reports/sky130hd/logta_ctrl/base
export FLOW_SDC=$root/flow/constraint.sdc
export SPEF_SLOW=$work/slow.spef
export SPEF_FAST=$work/fast.spef

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# ============================================================================
# Flow
# ============================================================================
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ============================================================================
# Extraction, max RC for slow and min RC for fast
# ============================================================================
for pair in max:$SPEF_SLOW min:$SPEF_FAST; do
    cat > extract.tcl <<END
read_db $RESULTS_DIR/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.${pair%%:*}.calibre
write_spef ${pair#*:}
END
    openroad -exit -no_init extract.tcl > "extract_${pair%%:*}.log" 2>&1
    [[ -s ${pair#*:} ]] || { echo "run.sh: no parasitics in ${pair#*:}" >&2; exit 1; }
done

# ============================================================================
# Figures
# ============================================================================
openroad -exit -no_init "$root/flow/report.tcl" > report.log 2>&1 || { cat report.log >&2; exit 1; }
grep -E '^(# |worst_slack_ns = |violations = )' report.log
echo "# flow and report took $((SECONDS - start)) s"
