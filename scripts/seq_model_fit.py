#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# seq_model_fit.py: the model's block fits at the corner, for the sequencer benches
# ---------------------------------------------------------------------------------------------------
"""Run the model bench's block runs and fits (scripts/model_bench.py) at the corner that signoff
gives, and write retreg_params.spice in the run folder for model/retreg_card.spice. Prints each
parameter and residual; exits 1 when a run or a fit fails."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402


def main():
    start = time.process_time()
    run = model_bench.Run()
    params, residuals, _ = model_bench.fit_blocks(run)
    model_bench.write_params(run, params)
    print(f"model parameters at {run.corner} (retreg_params.spice in {run.folder}):")
    for name, value in params.items():
        print(f"  {name:10s} {value:.6g}")
    for name, value in residuals.items():
        print(f"  residual_{name} {value:.6g}")
    print("cpu of each run (s): " + ", ".join(f"{name} {used:.1f}"
                                              for name, used in run.cpu_runs.items()))
    print(f"cpu of the fit (s): {time.process_time() - start + run.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as error:
        print(f"seq_model_fit: {error}", file=sys.stderr)
        sys.exit(1)
