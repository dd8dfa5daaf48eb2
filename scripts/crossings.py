# ======================================================================================================
# crossings.py    shortest benches at the crossed corners
# ======================================================================================================

import argparse
import datetime
import hashlib
import json
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG     = Path("flow/crossings.toml")
BUILD      = Path("build/crossings")
RECORD     = Path("doc/crossings.md")
SURVIVAL_V = 3.0
LOAD_A     = 100e-6


# ------------------------------------------------------------------------------------------------------
# Blocks and crossings
# ------------------------------------------------------------------------------------------------------

@dataclass
class Block:
    name: str
    bench: str
    shown: list
    always_on: bool
    storage: str | None = None
    at: dict = field(default_factory=dict)


# Benches that set storage themselves carry its description in place of the corner's vdd.
BLOCKS = [
    Block("bandgap",      "startup",      ["reference_startup"], always_on=True),
    Block("monitor",      "threshold",    ["rise_threshold_nominal", "hysteresis_nominal"],
          always_on=True, storage="1.85 V, then a 2.3 to 1.7 V triangle"),
    Block("power_switch", "power_switch", ["switch_resistance", "switch_turn_on", "switch_static"],
          always_on=True),
    Block("ldo",          "regulation",   ["output_voltage_nominal"], always_on=False,
          at={"iload": LOAD_A}),
    Block("power_good",   "power_good",   ["pgood_threshold", "pgood_delay"], always_on=False),
    Block("cunagate",     "wake",         ["wake_time"], always_on=False,
          storage="solar cell, 5 klux"),
]

CROSSINGS = {
    "slow_cold_high": "high",
    "fast_hot_low":   "low",
    "slow_cold_bcs":  "high",
    "fast_hot_wcs":   "low",
}

# Run the whole-macro bench first, so that the short ones fill the other core.
FIRST = "wake"


@dataclass
class Case:
    block: Block
    crossing: str
    storage_v: float | None
    command: list
    out: Path
    seconds: float = 0.0
    log: str = ""
    runs: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------------------------------

def read_chain(path):
    """Return the configuration and every file it includes, outermost first."""
    configs = []
    while path:
        config = tomllib.loads(Path(path).read_text())
        configs.append(config)
        path = config.get("include")
    return configs


def spec_rows(configs):
    return {row["name"]: row for config in configs for row in config.get("spec", [])}


def corners(configs):
    return {corner["name"]: corner for config in configs for corner in config.get("corner", [])}


def nominal_rows(rows, benches):
    """Rows judged only under mismatch, copied without their samples, corners and sweep."""
    copies = []
    for row in rows.values():
        if "samples" not in row or row["figure"].split(".")[0] not in benches:
            continue
        copy = {"name": row["name"] + "_nominal", "figure": row["figure"]}
        for key in ("min", "max", "unit"):
            if key in row:
                copy[key] = row[key]
        copy["about"] = row.get("about", row["name"]) + ", nominal draw"
        copies.append(copy)
    return copies


def write_config(path, copies):
    lines = [f'include = "{CONFIG}"', ""]
    for copy in copies:
        lines.append("[[spec]]")
        for key, value in copy.items():
            text = json.dumps(value) if isinstance(value, str) else repr(value)
            lines.append(f"{key:<6} = {text}")
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ------------------------------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------------------------------

def make_cases(config_path, corner_table):
    cases = []
    for block in sorted(BLOCKS, key=lambda block: block.bench != FIRST):
        for crossing, side in CROSSINGS.items():
            storage_v = None
            if block.storage is None:
                storage_v = corner_table[crossing]["vdd"]
                if block.always_on and side == "high":
                    storage_v = SURVIVAL_V
            out = BUILD / f"{block.name}_{crossing}"
            command = ["signoff", "sim", str(config_path), block.bench, "--corner", crossing,
                       "-j", "1", "--samples", "0", "--out", str(out)]
            if storage_v is not None:
                command += ["--at", f"vdd={volts(storage_v)}"]
            for name, value in block.at.items():
                command += ["--at", f"{name}={value:g}"]
            cases.append(Case(block, crossing, storage_v, command, out))
    return cases


def run_case(case):
    start = time.monotonic()
    result = subprocess.run(case.command, capture_output=True, text=True)
    case.seconds = time.monotonic() - start
    case.log = result.stdout + result.stderr
    case.out.mkdir(parents=True, exist_ok=True)
    (case.out.parent / f"{case.out.name}.log").write_text(case.log)
    parse(case)
    print(f"crossings: {case.block.bench} at {case.crossing} in {case.seconds:.0f} s", flush=True)
    return case


# ------------------------------------------------------------------------------------------------------
# Printed figures and verdicts
# ------------------------------------------------------------------------------------------------------

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
VALUE    = re.compile(r"^(-?[0-9.]+(?:e[-+]?[0-9]+)?)")
FIGURES  = re.compile(r"^[A-Za-z_]\w*=")


def parse(case):
    for line in case.log.splitlines():
        match = ROW_LINE.match(line)
        if match:
            name, status, detail = match.groups()
            value = VALUE.match(detail)
            case.rows[name] = {
                "status": status,
                "value": float(value.group(1)) if value and "not measured" not in status else None,
            }
        elif line.startswith(f"{case.block.bench} {case.crossing}") and ": " in line:
            where, text = line.split(": ", 1)
            case.runs[where] = text.strip()


def point(case, where):
    """The run's sweep point, less the storage and load that the table already gives."""
    words = where.split()[2:]
    return " ".join(word for word in words if not word.startswith(("vdd=", "iload=")))


def failed_runs(case):
    failures = {}
    for where, text in case.runs.items():
        if FIGURES.match(text):
            continue
        text = re.sub(r"; see .*$", "", text)
        text = re.sub(r"^ngspice: (Error: )?", "", text)
        failures[point(case, where) or "the run"] = re.sub(r" \(patience .*\)$", "", text)
    return failures


def printed_values(case, figure):
    """Values of a figure from the runs that finished, for a row that signoff could not judge."""
    found = []
    for where, text in case.runs.items():
        match = re.search(rf"(?:^|, ){re.escape(figure)}=([^,\s]+)", text)
        if match:
            found.append((point(case, where), match.group(1)))
    return found


# ------------------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------------------

def volts(value):
    return f"{value:.1f}" if round(value, 1) == value else f"{value:g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def figure_name(row):
    name = row["figure"].split(".")[1]
    return name.removesuffix("_" + row["unit"].lower()) if row.get("unit") else name


def value_text(case, name, rows):
    unit = f" {rows[name]['unit']}" if rows[name].get("unit") else ""
    verdict = case.rows.get(name)
    if verdict is not None and verdict["value"] is not None:
        return f"{verdict['value']:.4g}{unit}"
    figure = rows[name]["figure"].split(".")[1]
    found = printed_values(case, figure)
    if not found:
        return "none"
    return ", ".join(f"{span(value)}{unit} ({where} only)" if where else f"{span(value)}{unit}"
                     for where, value in found)


def span(text):
    """A figure printed several times in a run is shown by signoff as LOW..HIGH."""
    low, _, high = text.partition("..")
    if not high or float(low) == float(high):
        return f"{float(low):.4g}"
    return f"{float(low):.4g} to {float(high):.4g}"


def pending_rows():
    text = Path("signoff/pending").read_text()
    return set(re.findall(r"^\S+:spec:(\S+)", text, flags=re.MULTILINE))


def status_text(case, rows, pending):
    notes = [f"{'the run' if where == 'the run' else f'the run at {where}'} stopped ({text})"
             for where, text in failed_runs(case).items()]
    for name, verdict in case.rows.items():
        listed = " (pending)" if name.removesuffix("_nominal") in pending else ""
        if verdict["status"].startswith("met"):
            continue
        if "not measured" in verdict["status"]:
            if not notes:
                notes.append(f"{name} gave no value{listed}")
            continue
        stretch = " (stretch)" if "stretch" in verdict["status"] else ""
        notes.append(f"{name} missed{stretch}{listed} at {value_text(case, name, rows)} "
                     f"against {limit_text(rows[name])}")
    if not case.rows and not notes:
        notes.append("no row was judged")
    return ", ".join(notes) if notes else "met"


def missed(case):
    return (not case.rows or bool(failed_runs(case))
            or any(not verdict["status"].startswith("met") for verdict in case.rows.values()))


def storage_text(case):
    if case.storage_v is None:
        return case.block.storage
    return f"{volts(case.storage_v)} V"


def netlist_text(case):
    extracted = sorted(path.name.removesuffix(".spice")
                       for path in (case.out / "netlists").glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, others schematic"


def git_state():
    """The commit, and a fingerprint of each uncommitted change to the cells, benches and sign-off."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip()
    paths = subprocess.run(["git", "diff", "--name-only", "HEAD", "--", "cells", "benches",
                            "signoff"], capture_output=True, text=True).stdout.split()
    changes = {}
    for path in paths:
        diff = subprocess.run(["git", "diff", "HEAD", "--", path], capture_output=True).stdout
        changes[path] = hashlib.sha1(diff).hexdigest()
    return commit, changes


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=100)


def write_record(cases, rows, corner_table, config_path, summary):
    pending = pending_rows()
    misses = [case for case in cases if missed(case)]
    order = sorted(cases, key=lambda case: (BLOCKS.index(case.block),
                                            list(CROSSINGS).index(case.crossing)))
    schematic = all(netlist_text(case) == "schematic" for case in cases)
    tree = ""
    if summary["changed_start"]:
        tree = f" with uncommitted changes to {listing(summary['changed_start'])}"
    moved = ""
    if summary["changed_during"]:
        moved = (f"{listing(summary['changed_during'])} changed while it ran, so runs that "
                 "started at different times may have taken different versions of them.")
    source = ("Every figure comes from the schematic." if schematic else
              "The netlist column of section 2 says which blocks were extracted, and every other "
              "block is simulated from its schematic.")

    lines = ["# Crossed-corner record", "", paragraph(f"""
        The shortest testbench of each block was run once at four corners that cross the locked
        ones: slow and cold process at high storage, fast and hot process at low storage, and both
        again with the resistors, capacitors and HBTs at the opposite corner to the MOS devices.
        The runs go through `signoff sim` on flow/crossings.toml, outside CI. {source}""")]

    lines += ["", "## 1. Crossings", "", paragraph(f"""
        The four crossings are listed below. At the high-storage crossings the always-on blocks
        (bandgap, monitor and power_switch) run at {volts(SURVIVAL_V)} V, the top of their survival
        range, and the others at the top of the regulation range."""), "",
        "| crossing | MOS | temperature | storage | res, cap, hbt |",
        "|----------|-----|-------------|---------|---------------|"]
    for crossing, side in CROSSINGS.items():
        corner = corner_table[crossing]
        storage = f"{volts(corner['vdd'])} V"
        if side == "high":
            storage += f" ({volts(SURVIVAL_V)} V always-on)"
        lines.append(f"| {crossing} | {corner['process']} | {corner['temp']} C | {storage} | "
                     f"{corner['res']} |")
    lines += ["", paragraph(f"""
        The threshold and wake testbenches set storage themselves, so at slow_cold_high and
        fast_hot_low they repeat the locked slow_cold and fast_hot corners, and only the crossed
        passives are new for them. The regulation testbench runs at a {LOAD_A * 1e6:g} uA load,
        and the startup testbench at both of its ramps (1 us and 1 ms). The limits judge
        rise_threshold, hysteresis and output_voltage only under mismatch, so here they are judged
        on the nominal draw by copies named with "_nominal". Every other row of a testbench is
        judged at the crossing's storage and load, not at its own.""")]

    lines += ["", "## 2. Results", "", paragraph("""
        Each line below is one testbench at one crossing. Where a row's figure is printed
        more than once in a run, the worst value is given. The status is "met" when every row of
        the testbench was met, and otherwise names each row that was missed or gave no value,
        marked "pending" where signoff/pending already lists it."""), "",
        "| block | testbench | crossing | storage | figure | limit | netlist | status |",
        "|-------|-----------|----------|---------|--------|-------|---------|--------|"]
    for case in order:
        figures = ", ".join(f"{figure_name(rows[name])} {value_text(case, name, rows)}"
                            for name in case.block.shown)
        limits = ", ".join(limit_text(rows[name]) for name in case.block.shown)
        lines.append(f"| {case.block.name} | {case.block.bench} | {case.crossing} | "
                     f"{storage_text(case)} | {figures} | {limits} | {netlist_text(case)} | "
                     f"{status_text(case, rows, pending)} |")
    lines += ["", f"{len(misses)} of {len(cases)} runs missed a row or gave no value." if misses
              else f"All {len(cases)} runs met every row."]

    lines += ["", "## 3. Run", "", paragraph(f"""
        The run was made on {summary["date"]} on the working tree of commit
        {summary["commit"]}{tree}. {moved} It took {summary["minutes"]:.1f} minutes with
        {summary["jobs"]} runs at a time, by the command"""), "",
        "```", "make crossings", "```", "",
        f"which wrote {config_path} and ran the following commands.", "",
        "```", *(" ".join(case.command) for case in cases), "```", ""]
    if summary.get("rewritten"):
        lines += [paragraph(f"""
            The tables were written again from the logs of that run by `scripts/crossings.py
            --record-only` on {summary["rewritten"]}."""), ""]
    RECORD.write_text("\n".join(lines))


# ------------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossed corners.")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one core each")
    parser.add_argument("--record-only", action="store_true",
                        help="write the record again from the logs of the last run")
    args = parser.parse_args(argv)

    configs = read_chain(CONFIG)
    rows = spec_rows(configs)
    copies = nominal_rows(rows, {block.bench for block in BLOCKS})
    rows.update({copy["name"]: copy for copy in copies})
    config_path = BUILD / "crossings.toml"
    cases = make_cases(config_path, corners(configs))
    summary_path = BUILD / "run.json"

    # record from the last run
    if args.record_only:
        summary = json.loads(summary_path.read_text())
        summary["rewritten"] = datetime.date.today().isoformat()
        for case in cases:
            case.log = (case.out.parent / f"{case.out.name}.log").read_text()
            parse(case)
        write_record(cases, rows, corners(configs), config_path, summary)
        print(f"crossings: {RECORD} written again from the run of {summary['date']}")
        return 0

    # runs
    write_config(config_path, copies)
    check = subprocess.run(["signoff", "validate", str(config_path)], capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        return 1

    commit, before = git_state()
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(run_case, cases))
    _, after = git_state()

    summary = {
        "date":           datetime.date.today().isoformat(),
        "minutes":        round((time.monotonic() - start) / 60, 1),
        "jobs":           args.jobs,
        "commit":         commit,
        "changed_start":  sorted(before),
        "changed_during": sorted(path for path in set(before) | set(after)
                                 if before.get(path) != after.get(path)),
    }
    summary_path.write_text(json.dumps(summary, indent=2) + "\n")
    write_record(cases, rows, corners(configs), config_path, summary)
    print(f"crossings: {RECORD} written after {summary['minutes']:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
