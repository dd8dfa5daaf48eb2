# ======================================================================================================
# storage.py    storage node, gated load and long records
# ======================================================================================================

from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

from model import cell
from model.monitor import Monitor, Switch

# ------------------------------------------------------------------------------------------------------
# Proof load and sequencer
# ------------------------------------------------------------------------------------------------------
STEADY_LOAD_A    = 30e-6
PULSE_AVERAGE_A  = 50e-6 * 100e-9 / 1e-6      # 50 uA pulses, 100 ns wide, every 1 us
READY_CYCLES     = 16
CLOCK_S          = 1e-6
OUTPUT_F         = 100e-12
OUTPUT_V         = 1.2

RTOL = 1e-8
ATOL = [1e-9, 1e-15]


@dataclass
class Macro:
    """Currents drawn from storage, from the block simulations at one corner.

    The off current is a line through the two readings of the threshold bench (at off_low_v and
    off_high_v). Below off_low_v it falls in proportion to storage, as an estimate of the blocks
    that are not yet alive.
    """
    monitor: Monitor
    switch: Switch
    off_low_v: float
    off_low_a: float
    off_high_v: float
    off_high_a: float
    regulator_a: float
    other_a: float
    wake_s: float
    steady_load_a: float = STEADY_LOAD_A
    pulse_average_a: float = PULSE_AVERAGE_A

    def off_current(self, storage_v):
        slope = (self.off_high_a - self.off_low_a) / (self.off_high_v - self.off_low_v)
        if storage_v >= self.off_low_v:
            return self.off_low_a + slope * (storage_v - self.off_low_v)
        return self.off_low_a * max(storage_v, 0.0) / self.off_low_v

    def on_current(self, storage_v, ready):
        load = self.steady_load_a + (self.pulse_average_a if ready else 0.0)
        return self.off_current(storage_v) + self.regulator_a + self.other_a + load

    @property
    def ready_s(self):
        """Closing to READY: the wake to power-good, then 16 clock cycles."""
        return self.monitor.rise_wait_s + self.wake_s + READY_CYCLES * CLOCK_S


@dataclass
class Connection:
    close_s: float
    open_s: float | None = None
    energy_j: float = 0.0           # drawn from storage by the macro while closed


@dataclass
class Record:
    lux: float
    capacitance: float
    end_s: float
    final_v: float
    connections: list = field(default_factory=list)

    @property
    def outcome(self):
        if not self.connections:
            return "never wakes"
        if any(connection.open_s is not None for connection in self.connections):
            return "cycles"
        return "stays on"

    @property
    def complete(self):
        return [connection for connection in self.connections if connection.open_s is not None]

    @property
    def duty(self):
        """Share of time closed: over whole periods when there are two closings or more, else
        from the first closing to the end of the record."""
        if not self.connections:
            return 0.0
        closings = [connection.close_s for connection in self.connections]
        if len(closings) >= 2:
            closed = sum(connection.open_s - connection.close_s for connection in self.connections[:-1])
            return closed / (closings[-1] - closings[0])
        only = self.connections[0]
        stop = only.open_s if only.open_s is not None else self.end_s
        return (stop - only.close_s) / (self.end_s - only.close_s)

    @property
    def energy_per_cycle_j(self):
        complete = self.complete
        if not complete:
            return None
        return float(np.mean([connection.energy_j for connection in complete]))

    @property
    def power_closed_w(self):
        """Mean power drawn from storage while closed, over every connection."""
        if not self.connections:
            return None
        energy = sum(connection.energy_j for connection in self.connections)
        closed = sum((connection.open_s if connection.open_s is not None else self.end_s)
                     - connection.close_s for connection in self.connections)
        return energy / closed if closed > 0 else None


# ------------------------------------------------------------------------------------------------------
# Storage node
# ------------------------------------------------------------------------------------------------------
def _integrate(rate, start_s, stop_s, state, event=None):
    events = [event] if event is not None else None
    solution = solve_ivp(rate, (start_s, stop_s), state, method="LSODA", rtol=RTOL, atol=ATOL,
                         events=events)
    if solution.status < 0:
        raise RuntimeError(f"storage: integration failed at {solution.t[-1]:.6g} s ({solution.message})")
    if event is not None and solution.t_events[0].size:
        return float(solution.t_events[0][0]), solution.y_events[0][0], True
    return float(solution.t[-1]), solution.y[:, -1], False


def record(macro, lux, capacitance, start_v=0.0, closed=False, cycles=10, duration_s=10.0):
    """Storage voltage from start_v under the cell at lux (klux) until cycles openings or
    duration_s, whichever comes first. C dV/dt = Icell(V) - Imacro(V, state)."""
    monitor = macro.monitor

    def open_rate(_, state):
        voltage = state[0]
        return [(cell.current(voltage, lux) - macro.off_current(voltage)) / capacitance, 0.0]

    def closed_rate(ready):
        def rate(_, state):
            voltage = state[0]
            drawn = macro.on_current(voltage, ready)
            return [(cell.current(voltage, lux) - drawn) / capacitance, voltage * drawn]
        return rate

    def rising(_, state):
        return state[0] - monitor.rise_v
    rising.terminal, rising.direction = True, 1

    def falling(_, state):
        return state[0] - monitor.fall_v
    falling.terminal, falling.direction = True, -1

    time, voltage = 0.0, float(start_v)
    result = Record(lux, capacitance, duration_s, voltage)
    while time < duration_s and len(result.complete) < cycles:
        if not closed:
            time, state, crossed = _integrate(open_rate, time, duration_s, [voltage, 0.0], rising)
            voltage = state[0]
            if not crossed:
                break
            stop = min(time + monitor.rise_wait_s, duration_s)
            time, state, _ = _integrate(open_rate, time, stop, [voltage, 0.0])
            voltage = state[0]
            if time >= duration_s:
                break

        # The output capacitor charges from storage at each closing.
        charge = OUTPUT_F * OUTPUT_V
        connection = Connection(time, energy_j=charge * voltage)
        voltage -= charge / capacitance
        result.connections.append(connection)
        closed = False
        if voltage <= monitor.fall_v:
            connection.open_s = time
            continue

        ready_s = min(time + macro.ready_s, duration_s)
        time, state, crossed = _integrate(closed_rate(False), time, ready_s, [voltage, 0.0], falling)
        energy = state[1]
        if not crossed and time < duration_s:
            time, state, crossed = _integrate(closed_rate(True), time, duration_s, [state[0], 0.0], falling)
            energy += state[1]
        voltage = state[0]
        ready = time >= connection.close_s + macro.ready_s
        if crossed:
            stop = min(time + monitor.fall_wait_s, duration_s)
            time, state, _ = _integrate(closed_rate(ready), time, stop, [voltage, 0.0])
            voltage, energy = state[0], energy + state[1]
            if time < duration_s:
                connection.open_s = time
        connection.energy_j += energy
        if connection.open_s is None:
            break

    result.end_s = duration_s if len(result.complete) < cycles else time
    result.final_v = voltage
    return result


# ------------------------------------------------------------------------------------------------------
# Illuminance boundaries
# ------------------------------------------------------------------------------------------------------
def bisect(predicate, low, high, steps=24):
    """Boundary where predicate turns from False at low to True at high, in a fixed number of
    halvings. Returns None when the ends do not differ."""
    if predicate(low) or not predicate(high):
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if predicate(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def wakes(macro, capacitance, **limits):
    return lambda lux: bool(record(macro, lux, capacitance, **limits).connections)


def holds(macro, capacitance, **limits):
    """Connected at the rising threshold, storage never falls to the falling one."""
    def predicate(lux):
        started = record(macro, lux, capacitance, start_v=macro.monitor.rise_v, closed=True, **limits)
        return started.outcome == "stays on"
    return predicate


def cycling_band(macro, capacitance, low=0.5, high=10.0, **limits):
    """Wake and hold boundaries in klux; the band that cycles lies between them, if the hold
    boundary is the higher."""
    wake = bisect(wakes(macro, capacitance, **limits), low, high)
    hold = bisect(holds(macro, capacitance, **limits), low, high)
    band = (wake, hold) if wake is not None and hold is not None and hold > wake else None
    return wake, hold, band
