# ============================================================================
# summary.py   Short table of a whole-macro run
# ============================================================================

import sys
from pathlib import Path

ROWS = [
    ("Band code",                      "band_code",          "",     "{:.0f}"),
    ("vtune",                          "vtune_v",            "V",    "{:.3f}"),
    ("Start-up from enable",           "settle_us",          "us",   "{:.3f}"),
    ("Smallest LO amplitude",          "lo_swing_v",         "V",    "{:.3f}"),
    ("Frequency, normal mode",         "f_normal_mhz",       "MHz",  "{:.3f}"),
    ("I/Q phase error",                "phase_error_deg",    "deg",  "{:.3f}"),
    ("Supply current, normal mode",    "idd_normal_ma",      "mA",   "{:.3f}"),
    ("Frequency in the count window",  "f_window_mhz",       "MHz",  "{:.3f}"),
    ("Count",                          "count",              "",     "{:.0f}"),
    ("Count error",                    "count_error",        "",     "{:.3f}"),
    ("Order bit (1: I leads Q)",       "order_bit",          "",     "{:.0f}"),
    ("Order bit agrees with the phase", "order_ok",          "",     "{:.0f}"),
    ("Done after start",               "done_us",            "us",   "{:.3f}"),
]
TESTMODE = ["band_code", "vtune_v", "count", "order_bit", "f_window_mhz"]


def read(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return figures


def main(arguments):
    testmode = arguments[:1] == ["--testmode"]
    folder = Path(arguments[-1])
    files = sorted(folder.glob("spec/whole/*/figures.txt"))
    if len(files) != 1:
        sys.exit(f"expected one whole-macro run under {folder}, found {len(files)}")
    figures = read(files[0])
    rows = [row for row in ROWS if not testmode or row[1] in TESTMODE]
    missing = [key for _, key, _, _ in rows if key not in figures]
    if missing:
        sys.exit(f"{files[0]} lacks {', '.join(missing)}; the run did not finish")
    print(f"Whole macro at {files[0].parent.name}, extracted core ({files[0]})")
    for label, key, unit, style in rows:
        print(f"  {label:<32} {style.format(figures[key]):>10} {unit}")


if __name__ == "__main__":
    main(sys.argv[1:])
