#!/usr/bin/env bash
# ==============================================================================
# make_flow_cases.sh  flow measurement cases from a routed orgbal_seq
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases
results=$root/build/flow/results/sky130hd/orgbal_seq/base
platform=$FLOW_HOME/platforms/sky130hd
scratch=$root/build/flow_cases

if [[ ! -f $results/6_final.odb ]]; then
  echo "make_flow_cases.sh: run make flow first" >&2
  exit 1
fi
rm -rf "$scratch"
mkdir -p "$scratch"
cd "$scratch"

# ------------------------------------------------------------------------------
# Detailed route stopped after its first iteration
# ------------------------------------------------------------------------------

# Without the cell padding of config.mk the router meets markers at once
make --no-print-directory --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$scratch" NUM_CORES=1 CELL_PAD_IN_SITES_GLOBAL_PLACEMENT=0 \
  CELL_PAD_IN_SITES_DETAIL_PLACEMENT=0 grt > grt.log 2>&1

cat > route.tcl <<TCL
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_db $scratch/results/sky130hd/orgbal_seq/base/5_1_grt.odb
detailed_route -output_drc $scratch/route.rpt -droute_end_iter 1 -verbose 1
TCL
openroad -no_init -no_splash -exit -threads 1 route.tcl > route.log 2>&1
cp route.rpt "$cases/flow_drt_iter0.rpt"
grep "Number of violations" route.log | tail -n 1

# ------------------------------------------------------------------------------
# Platform DRC deck on two narrow li1 shapes and on one legal shape
# ------------------------------------------------------------------------------

"$PYTHON_EXE" - <<'PY'
import klayout.db as db

def write(name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("orgbal_case")
    li1 = layout.layer(67, 20)
    for box in boxes:
        top.shapes(li1).insert(db.DBox(*box))
    layout.write(name)

write("two.gds", [(0.0, 0.0, 0.10, 2.0), (0.20, 0.0, 0.30, 2.0)])
write("clean.gds", [(0.0, 0.0, 1.0, 1.0)])
PY
for name in two clean; do
  klayout -b -rd in_gds="$scratch/$name.gds" -rd report_file="$scratch/$name.lyrdb" \
    -r "$platform/drc/sky130hd.lydrc" > "drc_$name.log" 2>&1
  cp "$name.lyrdb" "$cases/flow_drc_$name.lyrdb"
done

# ------------------------------------------------------------------------------
# check_setup with the clock left out of the constraints
# ------------------------------------------------------------------------------

printf 'current_design orgbal_seq\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n' > unclocked.sdc
ORGBAL_CORNER=slow ORGBAL_SDC=$scratch/unclocked.sdc ORGBAL_RESULTS=$results \
ORGBAL_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib \
  openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" > unclocked.log 2>&1
sed -n '/^== check_setup$/,/^== end check_setup$/p' unclocked.log | sed '1d;$d' \
  > "$cases/flow_check_setup_unclocked.txt"

# ------------------------------------------------------------------------------
# Size metrics of the final report
# ------------------------------------------------------------------------------

python3 - "$results/../../../../logs/sky130hd/orgbal_seq/base/6_report.json" "$cases/flow_report.json" <<'PY'
import json
import sys

metrics = json.load(open(sys.argv[1]))
keep = {key: value for key, value in metrics.items()
        if key.startswith(("finish__design__instance__count", "finish__design__instance__area",
                           "finish__design__core", "finish__design__die"))}
with open(sys.argv[2], "w") as output:
    json.dump(keep, output, indent=2, sort_keys=True)
    output.write("\n")
PY
