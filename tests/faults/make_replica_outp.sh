#!/bin/sh
# ==============================================================================
# make_replica_outp.sh  writes the layout fault patch from balun_core.tcl
# ==============================================================================
# Run from the project root after layout/balun_core.tcl changes; the patch is
# committed.
set -e
work=$(mktemp -d)
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/balun_core.tcl "$work/a/layout/"
sed -e 's/lappend m1_roles \[expr {\$i % 2 ? "G" : "S"}\]/lappend m1_roles [expr {$i % 2 ? "D" : "S"}]/' \
    layout/balun_core.tcl > "$work/b/layout/balun_core.tcl"
{
  echo "This is a deliberate test bug, planted by signoff's fault check."
  echo "The replica's drain stripe in the M1 row is given the drain role of M1,"
  echo "so it lands on the OUTP plate instead of the gate strap. The replica"
  echo "then becomes two more fingers of M1, and nothing sets VG1 from RFIN."
  echo "Written by tests/faults/make_replica_outp.sh."
  echo
  (cd "$work" && diff -u --label a/layout/balun_core.tcl --label b/layout/balun_core.tcl \
     a/layout/balun_core.tcl b/layout/balun_core.tcl) || true
} > tests/faults/replica_outp.patch
rm -rf "$work"
grep -q '"D" : "S"' tests/faults/replica_outp.patch
