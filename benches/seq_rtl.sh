#!/usr/bin/env bash
# seq_rtl: the sequencer's Verilator bench, built and run in $SIGNOFF_DIR (or build/seq_rtl)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq_rtl}
mkdir -p "$out"

# build
verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
  --x-initial unique --x-assign unique --top-module seq_rtl_tb \
  --Mdir "$out/obj" "$root/benches/seq_rtl_tb.sv" "$root/rtl/abotemp_seq.sv" "$root/model/abotemp_model.sv" > "$out/build.log" 2>&1 \
  || { echo "seq_rtl: verilator build failed, see $out/build.log" >&2; exit 1; }

# run from random register contents, fixed seed
"$out/obj/Vseq_rtl_tb" +verilator+rand+reset+2 +verilator+seed+7 +model_params="$root/model/params_tt.txt" > "$out/sim.log" 2>&1 \
  || { echo "seq_rtl: simulation failed, see $out/sim.log" >&2; exit 1; }

# figures; a missing one fails the bench
grep '^FAIL' "$out/sim.log" || true
for f in failures rdy_clocks; do
  grep -E "^$f = [0-9]+$" "$out/sim.log" || { echo "seq_rtl: no figure $f in $out/sim.log" >&2; exit 1; }
done
