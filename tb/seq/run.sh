#!/usr/bin/env bash
set -u -o pipefail

cd "$(dirname "$0")/../.."
work="${SIGNOFF_DIR:-build/seq}/tb"
rm -rf "$work"
mkdir -p "$work"

status=0

# VERILATOR BENCH
if verilator --binary --timing -j 2 -Wno-fatal -Wno-TIMESCALEMOD -Wno-COMBDLY \
     -Mdir "$work/verilator" --top-module duivi_seq_tb -o duivi_seq_tb \
     rtl/duivi_seq.sv tb/seq/duivi_seq_tb.sv > "$work/verilator_build.log" 2>&1 \
   && "$work/verilator/duivi_seq_tb" > "$work/verilator_run.log" 2>&1; then
  :
else
  echo "verilator bench did not build or run, see $work" >&2
  status=1
fi
grep '^FAIL' "$work/verilator_run.log" >&2
line=$(grep -E '^failures = [0-9]+$' "$work/verilator_run.log")
if [ "$(printf '%s' "$line" | grep -c .)" -eq 1 ]; then
  echo "$line"
else
  echo "verilator bench printed no single failures line" >&2
  status=1
fi

# ICARUS RESET TEST
if iverilog -g2012 -Wall -Wno-timescale -o "$work/duivi_seq_reset_tb" \
     rtl/duivi_seq.sv tb/seq/duivi_seq_reset_tb.sv > "$work/icarus_build.log" 2>&1 \
   && vvp -n "$work/duivi_seq_reset_tb" > "$work/icarus_run.log" 2>&1; then
  :
else
  echo "icarus reset test did not build or run, see $work" >&2
  status=1
fi
line=$(grep -E '^reset_unknowns = [0-9]+$' "$work/icarus_run.log")
if [ "$(printf '%s' "$line" | grep -c .)" -eq 1 ]; then
  echo "$line"
else
  echo "icarus reset test printed no single reset_unknowns line" >&2
  status=1
fi

exit $status
