#!/bin/sh
# ==============================================================================
# make_det_input_on_hold.sh  writes the detector pair layout fault patch
# ==============================================================================
# Run from the project root after layout/peak_det_pair.tcl changes; the patch
# is committed.
set -e
work=$(mktemp -d)
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/peak_det_pair.tcl "$work/a/layout/"
sed -e 's/^\(    set g0 \[expr {\[gate_x \$xk \$det_l \$det_nf \)1\]/\10]/' \
    layout/peak_det_pair.tcl > "$work/b/layout/peak_det_pair.tcl"
{
  echo "This is a deliberate test bug, planted by signoff's fault check."
  echo "The gate strap of each rectifier starts at finger 0, the end dummy,"
  echo "instead of finger 1. The dummy's gate is tied to the outer source"
  echo "stripe, so each detector's input lands on its own hold node."
  echo "Written by tests/faults/make_det_input_on_hold.sh."
  echo
  (cd "$work" && diff -u --label a/layout/peak_det_pair.tcl --label b/layout/peak_det_pair.tcl \
     a/layout/peak_det_pair.tcl b/layout/peak_det_pair.tcl) || true
} > tests/faults/det_input_on_hold.patch
rm -rf "$work"
grep -q '^+    set g0 \[expr {\[gate_x \$xk \$det_l \$det_nf 0\]' tests/faults/det_input_on_hold.patch
