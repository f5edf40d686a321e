# ============================================================================
# spread.py   Mean, sigma and worst of bench figures over runs
# ============================================================================

import math
import sys
from pathlib import Path

FIGURES = ["amplitude_v", "settle_us", "phase_error_deg", "i_leads_q", "f_mhz"]


def read_figures(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"{path}:{number}: not a figure line: {line!r}")
        values[name.strip()] = float(value)
    return values


def spread(samples, names=FIGURES):
    """Count, mean, sample sigma, least and greatest of each named figure."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples; a spread needs at least 2")
    table = {}
    for name in names:
        missing = [k for k, sample in enumerate(samples) if name not in sample]
        if missing:
            raise ValueError(f"{name} missing from {len(missing)} of {len(samples)} samples")
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        table[name] = (len(values), mean, sigma, min(values), max(values))
    return table


def main(folders):
    for folder in folders:
        files = sorted(Path(folder).glob("spec/startup/*_sample_*/figures.txt"))
        if not files:
            sys.exit(f"no seeded start-up runs under {folder}")
        table = spread([read_figures(path) for path in files])
        print(f"{folder}: {len(files)} runs")
        print(f"  {'figure':<18} {'mean':>10} {'sigma':>10} {'least':>10} {'greatest':>10}")
        for name, (_, mean, sigma, least, greatest) in table.items():
            print(f"  {name:<18} {mean:>10.4g} {sigma:>10.4g} {least:>10.4g} {greatest:>10.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
