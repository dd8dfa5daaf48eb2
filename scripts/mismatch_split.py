# ======================================================================================================
# mismatch_split.py    bandgap copy with mismatch on one device group
# ======================================================================================================

import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = Path("cells/bandgap.spice")

# ------------------------------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------------------------------

# Each group is a list of (subcircuit, instance pattern). A device in no group is in "rest".
GROUPS = {
    "load":      [("bandgap", r"XML\d"), ("bandgap_drain", r"XR\w+")],
    "pair":      [("bandgap", r"XMI\d")],
    "resistors": [("bandgap_leg", r"XR\w+"), ("bandgap", r"XR1[A-Z]")],
    "diodes":    [("bandgap", r"XQ\w+")],
    "mirrors":   [("bandgap", r"XM[AB]\d+")],
    "output":    [("bandgap", r"XMOM\d*"), ("bandgap_load", r"XR\w+")],
    "convert":   [("bandgap", r"XMC\d"), ("bandgap", r"XMN[1-4]"), ("bandgap", r"XMP[12]"),
                  ("bandgap_degeneration", r"XR\w+")],
}

DEVICE = re.compile(r"^(X\w+)\s.*\b(sg13_hv_pmos|sg13_hv_nmos|rhigh|npn13G2|cap_cmim)\b", re.I)


def group_of(subckt, instance):
    for name, members in GROUPS.items():
        for owner, pattern in members:
            if owner == subckt and re.fullmatch(pattern, instance):
                return name
    return "rest"


# ------------------------------------------------------------------------------------------------------
# Netlist copy
# ------------------------------------------------------------------------------------------------------

def scale_resistor(line, factor):
    def times(match):
        value = float(match.group(2)) * factor
        return f"{match.group(1)}={value:g}u"
    return re.sub(r"\b([wl])=([\d.]+)u", times, line)


def split(text, keep, resistor_scale):
    """Mismatch off on every device outside the groups in keep; "all" keeps every device."""
    lines = []
    subckt = None
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            subckt = head[1]
        elif head and head[0].lower() == ".ends":
            subckt = None
        match = DEVICE.match(line)
        if match:
            body, _, comment = line.partition(";")
            if match.group(2) == "rhigh" and resistor_scale != 1:
                body = scale_resistor(body, resistor_scale)
            if "all" not in keep and group_of(subckt, match.group(1)) not in keep:
                body = body.rstrip() + " mm_ok=0 "
            line = body + (";" + comment if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path, help="folder of the project copy")
    parser.add_argument("keep", nargs="+", help=f"groups that keep their mismatch: all, rest, {', '.join(GROUPS)}")
    parser.add_argument("--resistor-scale", type=float, default=1.0,
                        help="width and length factor of every rhigh segment of the bandgap")
    args = parser.parse_args()

    unknown = set(args.keep) - set(GROUPS) - {"all", "rest"}
    if unknown:
        sys.exit(f"mismatch_split: unknown group {', '.join(sorted(unknown))}")

    # Everything but the bandgap is linked, so the copy builds nothing of its own.
    if args.out.exists():
        shutil.rmtree(args.out)
    args.out.mkdir(parents=True)
    for entry in ROOT.iterdir():
        if entry.name not in ("cells", ".git"):
            (args.out / entry.name).symlink_to(entry)
    (args.out / "cells").mkdir()
    for cell in (ROOT / "cells").iterdir():
        if cell.name != CELL.name:
            (args.out / "cells" / cell.name).symlink_to(cell)
    text = (ROOT / CELL).read_text()
    (args.out / CELL).write_text(split(text, set(args.keep), args.resistor_scale))


if __name__ == "__main__":
    main()
