#!/usr/bin/env python3
"""Model SNDR from the block fits"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import benchdeck  # noqa: E402
import fit  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402
import spicerun  # noqa: E402

SIGNAL_BIN = 509
POINTS = 2048
DISCARD = 32


def main():
    environment = benchdeck.signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    sample = fit.sample(environment)
    print(f"model: block fits at {environment['SIGNOFF_CORNER']}, sample {sample}", flush=True)
    parameters = fit.fit(environment, folder)
    fit.write(parameters, folder / "fit.json")
    fit.print_summary(parameters)

    # Convert the tone on the model, its noise seeded by the sample
    print(f"model: {POINTS} conversions of bin {SIGNAL_BIN} after {DISCARD} from reset", flush=True)
    codes = run.convert_sine(parameters, folder / "model", signal_bin=SIGNAL_BIN, points=POINTS, discard=DISCARD,
                             seed=1 + sample)
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    result = spectrum.analyse(codes, signal_bin=SIGNAL_BIN)
    print(f"model: largest spur in bin {result['spur_bin']}, fs/2 at {result['nyquist_dbc']:.1f} dBc")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"enob = {result['enob']:.4f}")
    spicerun.print_usage("model", folder)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
