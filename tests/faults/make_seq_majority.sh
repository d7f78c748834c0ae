#!/bin/sh
# ==============================================================================
# make_seq_majority.sh  writes the sequencer majority fault patch
# ==============================================================================
# Run from the project root after rtl/orgbal_seq.sv changes; the patch is committed.
set -e
work=$(mktemp -d)
mkdir -p "$work/a/rtl" "$work/b/rtl"
cp rtl/orgbal_seq.sv "$work/a/rtl/"
sed -e 's/^  assign majority = (votes\[0\] & votes\[1\]) | (votes\[0\] & votes\[2\]) | (votes\[1\] & votes\[2\]);$/  assign majority = (votes[0] \& votes[1]) | (votes[1] \& votes[2]);/' \
    rtl/orgbal_seq.sv > "$work/b/rtl/orgbal_seq.sv"
{
  echo "This is a deliberate test bug, planted by signoff's fault check."
  echo "The majority of three firings is written with two of its three product"
  echo "terms. The term of the first and last firing is missing, so a decision"
  echo "whose middle firing alone reads 0 is taken as 0."
  echo "Written by tests/faults/make_seq_majority.sh."
  echo
  (cd "$work" && diff -u --label a/rtl/orgbal_seq.sv --label b/rtl/orgbal_seq.sv \
     a/rtl/orgbal_seq.sv b/rtl/orgbal_seq.sv) || true
} > tests/faults/seq_majority.patch
rm -rf "$work"
grep -q '^+  assign majority = (votes\[0\] & votes\[1\]) | (votes\[1\] & votes\[2\]);$' tests/faults/seq_majority.patch
