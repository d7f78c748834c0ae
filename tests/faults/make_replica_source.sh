#!/bin/sh
# ==============================================================================
# make_replica_source.sh  writes the layout fault patch from balun_core.tcl
# ==============================================================================
# Run from the project root after layout/balun_core.tcl changes; the patch is
# committed.
set -e
work=$(mktemp -d)
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/balun_core.tcl "$work/a/layout/"
sed -e 's/^rect m3 \$m1r_xa \$y_bus \$m1_xb/rect m3 $m1_xa $y_bus $m1_xb/' \
    layout/balun_core.tcl > "$work/b/layout/balun_core.tcl"
{
  echo "This is a deliberate test bug, planted by signoff's fault check."
  echo "The RFIN band under the rows starts at M1's left edge instead of the"
  echo "replica's, so the replica's source plate is left off RFIN. The replica"
  echo "then no longer senses the pin level, and its source floats."
  echo "Written by tests/faults/make_replica_source.sh."
  echo
  (cd "$work" && diff -u --label a/layout/balun_core.tcl --label b/layout/balun_core.tcl \
     a/layout/balun_core.tcl b/layout/balun_core.tcl) || true
} > tests/faults/replica_source.patch
rm -rf "$work"
grep -q '^+rect m3 \$m1_xa \$y_bus \$m1_xb' tests/faults/replica_source.patch
