# ============================================================================
# model_sweep.py   Model frequency against vtune for every band code
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/akavco_model.sv"
SWEEP = ROOT / "benches/model/model_sweep_tb.sv"
CORNERS = ("typical", "slow_cold", "fast_hot")
POINTS = 8 * 25


def sweep(params, image):
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        sys.exit(f"model sweep failed on {params}: {(result.stdout + result.stderr).strip()}")
    rows = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["sweep"]:
            rows.append((int(words[1]), float(words[2]), float(words[3])))
    if len(rows) != POINTS:
        sys.exit(f"model sweep on {params} gave {len(rows)} points, not {POINTS}")
    return rows


def main(folder, output):
    image = Path(output).with_suffix(".vvp")
    image.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(SWEEP)], check=True)
    lines = ["corner,code,vtune_v,f_mhz"]
    for corner in CORNERS:
        params = Path(folder) / f"{corner}.txt"
        if not params.exists():
            sys.exit(f"no model parameters for {corner}: {params}")
        for code, vtune, mhz in sweep(params, image):
            lines.append(f"{corner},{code},{vtune:.3f},{mhz:.4f}")
        print(f"model sweep: {corner} done", flush=True)
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
