# ---------------------------------------------------------------------------------------------------
# test_seq_cycles_pd.py: the long run's seeded PD source
# ---------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq_cycles_pd  # noqa: E402


def test_same_seed_same_cycles():
    assert seq_cycles_pd.schedule(50, 7) == seq_cycles_pd.schedule(50, 7)
    assert seq_cycles_pd.schedule(50, 7) != seq_cycles_pd.schedule(50, 8)


def test_cycles_within_their_bounds():
    pairs, last_fall = seq_cycles_pd.schedule(1000, 7)
    falls = np.array([fall for fall, _ in pairs])
    rises = np.array([rise for _, rise in pairs])
    low = rises - falls
    high = np.append(falls[1:], last_fall) - rises
    assert len(pairs) == 1000
    assert falls[0] == pytest.approx(4e-6)
    assert low.min() >= 0.3e-6 and low.max() <= 200e-6
    assert high.min() >= 0.3e-6 and high.max() <= 20e-6
    # uniform: about a quarter of the lows are past 150 us, and edges land in both clock halves
    assert 0.2 < np.mean(low > 150e-6) < 0.3
    phase = np.mod(rises / 1e-6, 1.0)
    assert 0.4 < np.mean(phase >= 0.5) < 0.6


def test_source_starts_low_and_ends_low(tmp_path, capsys):
    out = tmp_path / "pd.spice"
    assert seq_cycles_pd.main([str(out), "--cycles", "3"]) == 0
    end = float(capsys.readouterr().out)
    pairs, last_fall = seq_cycles_pd.schedule(3, 7)
    assert end == pytest.approx(last_fall + 600e-6)
    lines = out.read_text().splitlines()
    assert lines[1] == "VPD pdin 0 pwl("
    values = [line.split()[2] for line in lines[2:-1]]
    times = [float(line.split()[1]) for line in lines[2:-1]]
    assert values[:3] == ["{0}", "{0}", "{vdd}"]
    assert values[-1] == "{0}"
    assert all(b > a for a, b in zip(times, times[1:]))
    assert len(times) == 3 + 4 * 3 + 2


def test_no_cycles_fails(tmp_path):
    assert seq_cycles_pd.main([str(tmp_path / "pd.spice"), "--cycles", "0"]) == 1


def test_segments_hold_the_same_cycles():
    pairs, last_fall = seq_cycles_pd.schedule(1000, 7)
    part, end = seq_cycles_pd.segment(pairs, last_fall, 250, 250)
    shift = 4e-6 - pairs[250][0]
    assert len(part) == 250
    assert part[0][0] == pytest.approx(4e-6)
    assert [rise - fall for fall, rise in part] == pytest.approx(
        [rise - fall for fall, rise in pairs[250:500]])
    assert end == pytest.approx(pairs[500][0] + shift)
    last, end = seq_cycles_pd.segment(pairs, last_fall, 750, 250)
    assert end == pytest.approx(last_fall + 4e-6 - pairs[750][0])


@pytest.mark.parametrize("first, count", [(900, 200), (-1, 10), (0, 0)])
def test_segment_outside_the_schedule_fails(tmp_path, first, count):
    assert seq_cycles_pd.main([str(tmp_path / "pd.spice"), "--first", str(first), "--count",
                               str(count)]) == 1
