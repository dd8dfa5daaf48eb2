# ======================================================================================================
# test_proof.py    gated-cycle count of the proof bench
# ======================================================================================================

import numpy as np
import pytest

from measure import proof

VLOGIC = 1.2
STEP = 5e-9
END = 180e-6


# ------------------------------------------------------------------------------------------------------
# Synthetic proof run
# ------------------------------------------------------------------------------------------------------
def synthetic(close_v=2.10, open_v=1.90, pg_delay=5e-6, ready_cycles=17, off_delay=20e-9,
              overshoot=(0.0, 0.0, 0.0), undershoot=0.0, chatter=False, cold_close_v=None):
    """A cold start, then a short and a long light-off, each followed by a closing."""
    cold_close_v = close_v if cold_close_v is None else cold_close_v
    peak = max(2.20, cold_close_v + 0.05)
    time = np.arange(0, END, STEP)
    corners = [(0, 0), (22e-6, peak), (55e-6, peak), (58e-6, 1.80), (61e-6, 2.20), (100e-6, 2.20),
               (104e-6, 1.75), (140e-6, 1.40), (147e-6, 2.20), (END, 2.20)]
    vsto = np.interp(time, *zip(*corners))

    swon = np.zeros_like(time)
    state = False
    threshold = cold_close_v
    for index, level in enumerate(vsto):
        if state and level <= open_v:
            threshold = close_v
        state = level >= threshold if not state else level > open_v
        swon[index] = level if state else 0.0
    if chatter:
        first = np.argmax(swon > 0)
        swon[first + 20:first + 40] = 0.0

    clk = np.where((time % 1e-6) < 0.5e-6, VLOGIC, 0.0)
    edges = np.nonzero(np.diff((swon > 0).astype(int)))[0]
    pgood = np.zeros_like(time)
    ready = np.zeros_like(time)
    vout = np.zeros_like(time)
    for number, start in enumerate(edges[::2]):
        t_on = time[start]
        stops = edges[edges > start]
        t_off = time[stops[0]] if stops.size else END
        pg_on = t_on + pg_delay
        ready_on = (np.floor(pg_on / 1e-6) + ready_cycles) * 1e-6 + 1e-9
        pgood[(time >= pg_on) & (time < t_off + off_delay)] = VLOGIC
        ready[(time >= ready_on) & (time < t_off + off_delay)] = VLOGIC
        on = (time >= t_on) & (time < t_off)
        vout[on] = np.minimum(1.2, (time[on] - t_on) / 3e-6 * 1.2)
        if number < len(overshoot):
            vout[on & (np.abs(time - t_on - 4e-6) < 50e-9)] += overshoot[number]
        after = time >= t_off
        vout[after] = 1.2 * np.exp(-(time[after] - t_off) / 4e-6)
        vout[after & (time < t_off + 1.5e-6) & (time > t_off + 1e-6)] = -undershoot
    return {"time": time, "vsto": vsto, "swon": swon, "vout": vout,
            "pgood": pgood, "ready": ready, "clk": clk}


def counts(**changes):
    result = proof.measure(synthetic(**changes), VLOGIC)
    return result["gated_cycles"], result["cold_start_ok"]


# ------------------------------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------------------------------
def test_correct_run_gives_two_cycles_after_a_cold_start():
    result = proof.measure(synthetic(), VLOGIC)
    assert (result["gated_cycles"], result["cold_start_ok"]) == (2, 1)
    assert result["cold_close_v"] == pytest.approx(2.10, abs=2e-3)
    first = result["connections"][0].figures
    assert first["close_v"] == pytest.approx(2.10, abs=2e-3)
    assert first["open_v"] == pytest.approx(1.90, abs=2e-3)
    assert first["pg_delay_us"] == pytest.approx(5.0, abs=0.05)
    assert first["ready_cycles"] in (17, 18)
    assert first["pgood_off_ns"] == pytest.approx(20, abs=6)


def test_ready_at_half_the_count_is_refused():
    assert counts(ready_cycles=8) == (0, 0)


def test_ready_at_twice_the_count_is_refused():
    assert counts(ready_cycles=34)[0] < 2


def test_late_power_good_is_refused():
    assert counts(pg_delay=12e-6) == (0, 0)


def test_closing_at_falling_threshold_is_refused():
    assert counts(close_v=1.95, open_v=1.90) == (0, 0)


def test_late_closing_fails_only_the_cycles():
    assert counts(close_v=2.19, open_v=1.99, cold_close_v=2.10) == (0, 1)


@pytest.mark.parametrize("cold_close_v, expected", [(2.10, (2, 1)), (2.25, (2, 0)), (2.00, (2, 0))])
def test_cold_start_closing_is_held_to_the_rising_threshold(cold_close_v, expected):
    result = proof.measure(synthetic(cold_close_v=cold_close_v), VLOGIC)
    assert (result["gated_cycles"], result["cold_start_ok"]) == expected
    assert result["cold_close_v"] == pytest.approx(cold_close_v, abs=2e-3)
    faults = result["connections"][0].faults
    assert any("closed at" in fault for fault in faults) == (expected[1] == 0)


def test_slow_power_down_is_refused():
    assert counts(off_delay=200e-9) == (0, 1)


def test_chatter_is_refused():
    assert counts(chatter=True) != (2, 1)


# ------------------------------------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("overshoot, expected", [((0.05, 0.0, 0.0), (2, 0)), ((0.0, 0.05, 0.0), (1, 1)),
                                                 ((0.0, 0.0, 0.05), (1, 1))])
def test_overshoot_fails_only_its_own_cycle(overshoot, expected):
    assert counts(overshoot=overshoot) == expected


def test_output_below_ground_is_refused():
    result = proof.measure(synthetic(undershoot=0.1), VLOGIC)
    assert (result["gated_cycles"], result["cold_start_ok"]) == (0, 1)
    assert result["vout_min_v"] == pytest.approx(-0.1, abs=1e-6)


# ------------------------------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------------------------------
def write_table(path, wave, names=None):
    names = names or ["time", *proof.COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_table_round_trip(tmp_path, capsys):
    wave = {k: v[::20] for k, v in synthetic().items()}
    write_table(tmp_path / "proof.dat", wave)
    assert proof.main([str(tmp_path / "proof.dat"), "--vlogic", "1.2"]) == 0
    assert "gated_cycles = 2" in capsys.readouterr().out


def test_missing_table_fails(tmp_path):
    assert proof.main([str(tmp_path / "none.dat"), "--vlogic", "1.2"]) == 2


def test_missing_column_fails(tmp_path):
    wave = synthetic()
    write_table(tmp_path / "proof.dat", wave, ["time", "vsto", "swon", "vout", "pgood", "clk"])
    assert proof.main([str(tmp_path / "proof.dat"), "--vlogic", "1.2"]) == 2


def test_garbled_table_fails(tmp_path):
    assert proof.main(["tests/cases/proof_garbled.dat", "--vlogic", "1.2"]) == 2


def test_missing_logic_level_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VLOGIC", raising=False)
    write_table(tmp_path / "proof.dat", synthetic())
    assert proof.main([str(tmp_path / "proof.dat")]) == 2
