# ============================================================================
# testmode_args.py   Checks the band code and vtune of make testmode
# ============================================================================

import sys


def check(band, vtune):
    try:
        code = int(band)
    except ValueError:
        return f"BAND={band!r} is not a whole number; give a band code from 0 to 7"
    if not 0 <= code <= 7 or str(code) != band.strip():
        return f"BAND={band} is outside the band codes 0 to 7"
    try:
        volts = float(vtune)
    except ValueError:
        return f"VTUNE={vtune!r} is not a number; give a voltage from 0 to 1.2"
    if not 0.0 <= volts <= 1.2:
        return f"VTUNE={vtune} V is outside 0 to 1.2 V"
    return None


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m benches.testmode_args BAND VTUNE")
    problem = check(sys.argv[1], sys.argv[2])
    if problem:
        sys.exit(f"make testmode: {problem}; nothing was run")
