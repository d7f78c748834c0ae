#!/bin/sh
# ==============================================================================
# make_r1_eq13.sh  writes the R1 fault patch from balun_core
# ==============================================================================
# Run from the project root after balun_core changes; the patch is committed.
set -e
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/balun_core.spice "$work/a/spice/"
sed -e 's/^\* R1: three 56.7 ohm units (8 x 9.35 um, 75 um2 each) in series$/* R1 = 2*gm2*R2\/(gm1+gmb1): six 56.7 ohm units in series/' \
    -e 's/^XR1C  P2    OUTP sky130_fd_pr__res_generic_po w=8 l=9.35$/XR1C  P2    P3   sky130_fd_pr__res_generic_po w=8 l=9.35\
XR1D  P3    P4   sky130_fd_pr__res_generic_po w=8 l=9.35\
XR1E  P4    P5   sky130_fd_pr__res_generic_po w=8 l=9.35\
XR1F  P5    OUTP sky130_fd_pr__res_generic_po w=8 l=9.35/' \
    spice/balun_core.spice > "$work/b/spice/balun_core.spice"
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
} > tests/faults/r1_eq13.patch
rm -rf "$work"
grep -q XR1F tests/faults/r1_eq13.patch
