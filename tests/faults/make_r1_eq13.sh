#!/bin/sh
# ==============================================================================
# make_r1_eq13.sh  writes the R1 fault patch from balun_core
# ==============================================================================
# Run from the project root after balun_core changes; the patch is committed.
set -e
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice" "$work/a/layout" "$work/b/layout"
cp spice/balun_core.spice "$work/a/spice/"
cp layout/balun_core.tcl "$work/a/layout/"
sed -e 's/^\* R1: three 56.7 ohm units (8 x 9.35 um, 75 um2 each) in series$/* R1 = 2*gm2*R2\/(gm1+gmb1): six 56.7 ohm units in series/' \
    -e 's/^XR1C  P2    OUTP sky130_fd_pr__res_generic_po w=8 l=9.35$/XR1C  P2    P3   sky130_fd_pr__res_generic_po w=8 l=9.35\
XR1D  P3    P4   sky130_fd_pr__res_generic_po w=8 l=9.35\
XR1E  P4    P5   sky130_fd_pr__res_generic_po w=8 l=9.35\
XR1F  P5    OUTP sky130_fd_pr__res_generic_po w=8 l=9.35/' \
    spice/balun_core.spice > "$work/b/spice/balun_core.spice"
# The drawn core carries the same six units, so that LVS still matches and
# the extracted netlist shows the fault.
sed -e 's/^set res_order {R1 R1 R2 R1}$/set res_order {R1 R1 R2 R1 R1 R1 R1}/' \
    -e 's/^set res_chain \[dict create R1 {VDD P1 P2 OUTP} R2 {VDD OUTN}\]$/set res_chain [dict create R1 {VDD P1 P2 P3 P4 P5 OUTP} R2 {VDD OUTN}]/' \
    layout/balun_core.tcl > "$work/b/layout/balun_core.tcl"
{
  echo "This is a deliberate test bug, planted by signoff's fault check."
  echo "R1 is sized from eq. (13) of Common-Gate with Common-Source Active Balun"
  echo "Circuit Small-Signal Analysis in CMOS Technology (Gomez, De Leon, Hizon,"
  echo "2019), section II, which carries a spurious factor of 2, so R1 is twice"
  echo "the balanced value. The cascode keeps the input resistance, and with"
  echo "the lower OUTP pole counted, OUTP gains 3 to 4 dB over OUTN."
  echo "Written by tests/faults/make_r1_eq13.sh."
  echo
  (cd "$work" && diff -u --label a/spice/balun_core.spice --label b/spice/balun_core.spice \
     a/spice/balun_core.spice b/spice/balun_core.spice) || true
  (cd "$work" && diff -u --label a/layout/balun_core.tcl --label b/layout/balun_core.tcl \
     a/layout/balun_core.tcl b/layout/balun_core.tcl) || true
} > tests/faults/r1_eq13.patch
rm -rf "$work"
grep -q XR1F tests/faults/r1_eq13.patch
grep -q "P3 P4 P5 OUTP" tests/faults/r1_eq13.patch
