#!/bin/sh
# ==============================================================================
# make_coutn_sign.sh  writes the model fault patch from orgbal_balun.va
# ==============================================================================
# Run from the project root after the model changes; the patch is committed.
set -e
work=$(mktemp -d)
mkdir -p "$work/a/model" "$work/b/model"
cp model/orgbal_balun.va "$work/a/model/"
sed -e 's/^                    + goutn \* (V(outn, vss) - voutn) + coutn \* ddt(V(outn, vss));$/                    + goutn * (V(outn, vss) - voutn) - coutn * ddt(V(outn, vss));/' \
    model/orgbal_balun.va > "$work/b/model/orgbal_balun.va"
{
  echo "This is a deliberate test bug, planted by signoff's fault check."
  echo "The OUTN capacitance of the model enters with its sign lost, so the"
  echo "fitted OUTN admittance becomes goutn - jw*coutn. OUTN then moves in"
  echo "phase against OUTP, and the model's differential gain falls 0.9 to"
  echo "1.8 dB below the transistors'."
  echo "Written by tests/faults/make_coutn_sign.sh."
  echo
  (cd "$work" && diff -u --label a/model/orgbal_balun.va --label b/model/orgbal_balun.va \
     a/model/orgbal_balun.va b/model/orgbal_balun.va) || true
} > tests/faults/model_coutn_sign.patch
rm -rf "$work"
grep -q "^+.*- coutn \* ddt" tests/faults/model_coutn_sign.patch
