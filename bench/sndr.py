#!/usr/bin/env python3
"""SNDR of the real-number model with parameters from block runs at this corner and seed."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import block_params  # noqa: E402


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", str(vdd)))
    seed = os.environ.get("SIGNOFF_SEED", "")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # BLOCK RUNS
    try:
        params = block_params.extract(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      corner, vdd, dvdd)
    except block_params.ExtractError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"# parameters at {corner}, seed {seed or 'none'}, in {folder / 'params.txt'}")
    for name in block_params.NAMES:
        print(f"{name} = {params[name]:.9g}")
    for line in (folder / "details.txt").read_text().splitlines():
        print(f"# {line}")

    # MODEL
    if not (ROOT / "scripts" / "model_run.py").exists():
        print("sndr: scripts/model_run.py is missing, so the model was not run and there is no SNDR",
              file=sys.stderr)
        return 1
    import model_run
    sndr_db = model_run.sndr(params, folder)
    print(f"sndr_db = {sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
