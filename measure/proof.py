# ======================================================================================================
# proof.py    gated cycles of the whole-macro proof bench
# ======================================================================================================

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from measure.waveform import WaveformError, crossings, read_table, value_at

# ------------------------------------------------------------------------------------------------------
# Limits of a correct cycle
# ------------------------------------------------------------------------------------------------------
RISE_MIN_V        = 2.02
RISE_MAX_V        = 2.18
RISE_NOMINAL_V    = 2.10
FALL_MIN_V        = 1.795
FALL_MAX_V        = 2.005
PGOOD_DELAY_MAX_S = 10e-6
READY_CYCLES      = (16, 19)
FALL_MAX_S        = 100e-9
VOUT_MIN_V        = -0.050
VOUT_MAX_V        = 1.236

# SWON must hold each level this long, or the switch is taken to chatter.
SETTLE_S          = 1e-6

COLUMNS = ["vsto", "swon", "vout", "pgood", "ready", "clk"]


@dataclass
class Connection:
    close: float
    open: float | None
    wake_faults: list = field(default_factory=list)
    down_faults: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def complete(self):
        return self.open is not None

    @property
    def faults(self):
        return self.wake_faults + self.down_faults


def logic_edges(time, signal, threshold):
    return crossings(time, signal - threshold, +1), crossings(time, signal - threshold, -1)


def first_after(times, start, stop=np.inf):
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if inside.size else None


def connections(time, wave):
    """Pair the rising and falling edges of SWON, whose logic level follows VSTO."""
    rises, falls = logic_edges(time, wave["swon"] - 0.5 * wave["vsto"], 0.0)
    result = []
    for index, close in enumerate(rises):
        stop = rises[index + 1] if index + 1 < len(rises) else np.inf
        opening = first_after(falls, close, stop)
        result.append(Connection(float(close), opening))
    return result, rises, falls


def wake(connection, time, wave, edges, stop, faults, figures):
    """PGOOD after closing, and READY after PGOOD, within this connection."""
    pg_rises, _, ready_rises, _, clk_rises = edges
    level = min(RISE_NOMINAL_V, figures["close_v"])
    upward = crossings(time, wave["vsto"] - level, +1)
    upward = upward[upward <= connection.close]
    crossing = float(upward[-1]) if upward.size else connection.close

    pg_rise = first_after(pg_rises, connection.close, stop)
    if pg_rise is None:
        faults.append("PGOOD never rose")
        return
    figures["pg_delay_us"] = (pg_rise - crossing) * 1e6
    if pg_rise - crossing > PGOOD_DELAY_MAX_S:
        faults.append(f"PGOOD {figures['pg_delay_us']:.2f} us after the crossing")
    if any(connection.close <= t < pg_rise for t in ready_rises):
        faults.append("READY rose before PGOOD")
    ready_rise = first_after(ready_rises, pg_rise, stop)
    if ready_rise is None:
        faults.append("READY never rose")
        return
    cycles = int(np.count_nonzero((clk_rises > pg_rise) & (clk_rises <= ready_rise)))
    figures["ready_cycles"] = cycles
    if not READY_CYCLES[0] <= cycles <= READY_CYCLES[1]:
        faults.append(f"READY {cycles} cycles after PGOOD")


def power_down(connection, time, wave, edges, vlogic, faults, figures):
    """Opening threshold, and PGOOD and READY low within 100 ns of SWON."""
    _, pg_falls, _, ready_falls, _ = edges
    open_v = value_at(time, wave["vsto"], connection.open)
    figures["open_v"] = open_v
    if not FALL_MIN_V <= open_v <= FALL_MAX_V:
        faults.append(f"opened at {open_v:.3f} V")
    for name, falls in (("PGOOD", pg_falls), ("READY", ready_falls)):
        high = value_at(time, wave[name.lower()], connection.open) > 0.5 * vlogic
        fall = first_after(falls, connection.open - SETTLE_S) if high else connection.open
        if fall is None or not 0 <= fall - connection.open <= FALL_MAX_S:
            faults.append(f"{name} did not fall within 100 ns of SWON")
        else:
            figures[f"{name.lower()}_off_ns"] = (fall - connection.open) * 1e9
    if any(connection.close < t < connection.open - SETTLE_S for t in pg_falls):
        faults.append("PGOOD fell while the switch was closed")
    if connection.open - connection.close < SETTLE_S:
        faults.append("switch chattered")


def output_window(time, wave, start, stop, faults, figures):
    window = (time >= start) & (time <= stop)
    low, high = float(wave["vout"][window].min()), float(wave["vout"][window].max())
    figures["vout_min_v"], figures["vout_max_v"] = low, high
    if low < VOUT_MIN_V or high > VOUT_MAX_V:
        faults.append(f"VOUT left {VOUT_MIN_V} to {VOUT_MAX_V} V ({low:.3f} to {high:.3f} V)")


def measure(wave, vlogic):
    """Judge the cold start and every gated cycle that follows it.

    A gated cycle runs from one opening of the switch to the next closing: the switch opens at the
    falling threshold, PGOOD and READY drop, the switch closes again at the rising threshold and
    READY is sequenced again. The cold start is the first closing from empty storage.
    """
    time = wave["time"]
    end = float(time[-1])
    found, _, _ = connections(time, wave)

    threshold = 0.5 * vlogic
    pg_rises, pg_falls = logic_edges(time, wave["pgood"], threshold)
    ready_rises, ready_falls = logic_edges(time, wave["ready"], threshold)
    clk_rises, _ = logic_edges(time, wave["clk"], threshold)
    edges = (pg_rises, pg_falls, ready_rises, ready_falls, clk_rises)

    for index, connection in enumerate(found):
        figures = connection.figures
        figures["close_v"] = value_at(time, wave["vsto"], connection.close)
        stop = connection.open if connection.complete else end
        wake(connection, time, wave, edges, stop, connection.wake_faults, figures)
        if connection.complete:
            power_down(connection, time, wave, edges, vlogic, connection.down_faults, figures)
        if index and connection.close - found[index - 1].open < SETTLE_S:
            connection.wake_faults.append("switch chattered")
        if not RISE_MIN_V <= figures["close_v"] <= RISE_MAX_V:
            connection.wake_faults.append(f"closed at {figures['close_v']:.3f} V")

    # power-good with the switch open counts against the closing that follows
    for rise in pg_rises:
        if not any(c.close <= rise <= (c.open if c.complete else end) for c in found):
            later = [c for c in found if c.close > rise]
            target = later[0] if later else (found[-1] if found else None)
            if target is not None:
                target.wake_faults.append(f"PGOOD rose at {rise * 1e6:.2f} us with the switch open")

    # the cold start, from empty storage to the first opening
    cold = found[0] if found else None
    if cold is not None:
        output_window(time, wave, 0.0, cold.open if cold.complete else end,
                      cold.wake_faults, cold.figures)

    # each gated cycle: an opening, the off time and the next closing
    cycles = 0
    for before, after in zip(found, found[1:]):
        stop = after.open if after.complete else end
        output_window(time, wave, before.open, stop, after.wake_faults, after.figures)
        if not before.down_faults and not after.wake_faults:
            cycles += 1

    return {
        "connections": found,
        "gated_cycles": cycles,
        "cold_start_ok": int(cold is not None and not cold.wake_faults),
        "cold_close_v": cold.figures["close_v"] if cold else float("nan"),
        "vout_min_v": float(wave["vout"].min()),
        "vout_max_v": float(wave["vout"].max()),
    }


def report(result, out=None):
    out = out or sys.stdout
    for number, connection in enumerate(result["connections"], 1):
        details = ", ".join(f"{k} {v:.4g}" for k, v in connection.figures.items())
        verdict = "; ".join(connection.faults) or "correct"
        print(f"connection {number} at {connection.close * 1e6:.2f} us: {details}: {verdict}", file=out)
    for name in ("gated_cycles", "cold_start_ok", "cold_close_v", "vout_min_v", "vout_max_v"):
        print(f"{name} = {result[name]}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count correct gated cycles of the proof bench.")
    parser.add_argument("table", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/proof.dat)")
    parser.add_argument("--vlogic", type=float, default=None, help="1.2 V domain level (default: $SIGNOFF_VLOGIC)")
    args = parser.parse_args(argv)

    table = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "proof.dat")
    vlogic = args.vlogic if args.vlogic is not None else float(os.environ.get("SIGNOFF_VLOGIC", "nan"))
    if not np.isfinite(vlogic) or vlogic <= 0:
        print("proof: no logic level given", file=sys.stderr)
        return 2
    try:
        wave = read_table(table, COLUMNS)
    except WaveformError as error:
        print(f"proof: {error}", file=sys.stderr)
        return 2
    report(measure(wave, vlogic))
    return 0


if __name__ == "__main__":
    sys.exit(main())
