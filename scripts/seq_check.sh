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

# PD from the stimulus in Icarus, or from seeded PWL cycles
case $bench in
  seqcheck)
    run_step=100n
    run_stop=3m
    echo "VPD pdin pd_request 0" > "$out/pd.spice"
    ;;
  seqcycles)
    run_step=250n
    run_stop=$(python3 scripts/seq_cycles_pd.py "$out/pd.spice" --cycles 1000 --seed 7)
    ;;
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
cat > "$out/${bench}_run.sp" <<EOF
* $bench run at $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $out/retreg_params.spice
.include $root/model/retreg_card.spice
.include $root/benches/drive.spice
.include $root/benches/rail.spice
.include $out/pd.spice
.control
pre_osdi $root/build/model/retreg.osdi
set run_step = $run_step
set run_stop = $run_stop
.endc
.include $root/benches/seqcheck.sp
EOF
rm -f "$out/events.vcd" "$out/vout.txt"
(cd "$out" && ngspice -b ${bench}_run.sp > ngspice.log 2>&1) \
  || { tail -20 "$out/ngspice.log" >&2; echo "seq_check: ngspice failed" >&2; exit 1; }
if grep -q -i -E "^error|fatal" "$out/ngspice.log"; then
  grep -i -E "^error|fatal" "$out/ngspice.log" >&2
  echo "seq_check: ngspice reported an error" >&2
  exit 1
fi

python3 scripts/seq_check.py "$out/events.vcd" "$out/vout.txt" "$@"
