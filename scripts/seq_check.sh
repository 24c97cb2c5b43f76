#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# seq_check.sh: the sequencer's RTL co-simulated with the model, checked
# ---------------------------------------------------------------------------------------------------
# Run from the repository root, by signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST) or by
# make. Arguments: the bench (seqcheck, or seqcycles for the long run), then options of
# seq_check.py. Both run the deck benches/seqcheck.sp with the RTL under benches/BENCH_top.sv.
set -euo pipefail

bench=${1:-seqcheck}
top=${bench}_top
shift || true
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
root=$PWD
mkdir -p "$out"
case $bench in
  seqcheck | seqcycles) ;;
  *) echo "seq_check: no bench $bench" >&2; exit 1 ;;
esac

# ---------------------------------------------------------------------------------------------------
# RTL and stimulus, with the kit's functional models of the RTL's two kit cells
# ---------------------------------------------------------------------------------------------------
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$top" -o "$out/sequencer.vvp" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" rtl/retreg_seq.sv "benches/$top.sv"

# ---------------------------------------------------------------------------------------------------
# Model of retreg_core, fitted at the corner by the model bench's block runs
# ---------------------------------------------------------------------------------------------------
make -s model-prerequisites > "$out/model.log" 2>&1 \
  || { cat "$out/model.log" >&2; echo "seq_check: the model's build failed" >&2; exit 1; }
build/venv/bin/python scripts/seq_model_fit.py >> "$out/model.log" 2>&1 \
  || { cat "$out/model.log" >&2; echo "seq_check: the model's fit failed" >&2; exit 1; }
test -s "$out/retreg_params.spice" || { echo "seq_check: no fitted parameters" >&2; exit 1; }

# ---------------------------------------------------------------------------------------------------
# Co-simulation
# ---------------------------------------------------------------------------------------------------
# run_cosim FOLDER RUN_STEP RUN_STOP: the deck in FOLDER, whose pd.spice holds the PD source
run_cosim() {
  local folder=$1
  {
    echo "* $bench run at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $out/retreg_params.spice"
    echo ".include $root/model/retreg_card.spice"
    echo ".include $root/benches/drive.spice"
    echo ".include $root/benches/rail.spice"
    echo ".include $folder/pd.spice"
    echo ".control"
    echo "pre_osdi $root/build/model/retreg.osdi"
    echo "set run_step = $2"
    echo "set run_stop = $3"
    echo ".endc"
    echo ".include $root/benches/seqcheck.sp"
  } > "$folder/${bench}_run.sp"
  [ "$folder" = "$out" ] || cp "$out/sequencer.vvp" "$folder/"
  rm -f "$folder/events.vcd" "$folder/vout.txt"
  (cd "$folder" && ngspice -b "${bench}_run.sp" > ngspice.log 2>&1) \
    || { tail -20 "$folder/ngspice.log" >&2; echo "seq_check: ngspice failed in $folder" >&2; exit 1; }
  if grep -q -i -E "^error|fatal|time reversal|behind vtime" "$folder/ngspice.log"; then
    grep -i -E "^error|fatal|time reversal|behind vtime" "$folder/ngspice.log" | head -5 >&2
    echo "seq_check: ngspice reported an error in $folder" >&2
    exit 1
  fi
}

# PD from the stimulus in Icarus; or seeded PWL cycles in four segments of 250, since d_cosim with
# Icarus loses step with SPICE past 62.5 ms ("XSPICE time is behind vtime", then a time step too
# small) and the thousand cycles take about 111 ms.
files=()
if [ "$bench" = seqcheck ]; then
  echo "VPD pdin pd_request 0" > "$out/pd.spice"
  run_cosim "$out" 100n 3m
  files=("$out/events.vcd" "$out/vout.txt")
else
  for segment in 0 1 2 3; do
    folder=$out/segment_$segment
    mkdir -p "$folder"
    stop=$(python3 scripts/seq_cycles_pd.py "$folder/pd.spice" --cycles 1000 --seed 7 \
      --first $((segment * 250)) --count 250)
    run_cosim "$folder" 250n "$stop"
    files+=("$folder/events.vcd" "$folder/vout.txt")
  done
fi

# BOR is judged with the model's t_dg and V_BO at the corner's supply
python3 scripts/seq_check.py "${files[@]}" --detector "$out/retreg_params.spice" \
  --vdd "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}" "$@"
