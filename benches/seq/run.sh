#!/bin/sh
# Runs in the project's root; signoff gives each run its own SIGNOFF_DIR.
set -eu
out=${SIGNOFF_DIR:-build/seq_bench}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/seq_tb.vvp" benches/seq/seq_tb.sv rtl/revtencell_seq.sv model/revtencell_model.sv
iverilog -g2012 -Wall -o "$out/reset_tb.vvp" benches/seq/reset_tb.sv rtl/revtencell_seq.sv
vvp -n "$out/seq_tb.vvp" > "$out/seq_tb.log"
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"

grep '^FAIL' "$out/seq_tb.log" | head -n 20 || true
grep 'unknown outputs' "$out/reset_tb.log" || true

# A bench that stopped early prints no summary; that must fail, never pass as zero.
status=0
for pair in seq_tb:failures seq_tb:accesses seq_tb:reads_checked reset_tb:reset_unknowns reset_tb:reset_checks; do
  log="$out/${pair%%:*}.log"
  name=${pair#*:}
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1 || true)
  if [ -z "$line" ]; then
    echo "seq_bench: no '$name' in $log"
    status=1
  else
    echo "$line"
  fi
done
exit $status
