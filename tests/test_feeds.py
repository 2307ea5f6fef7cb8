import math
from pathlib import Path

import klayout.db as db
import pytest

from moorlc import feeds, spiral_model

BUILT = Path(__file__).resolve().parents[1] / "build" / "gds"


def built(name):
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make gds first"
    return path


def test_tank_feed_against_hand():
    """The tank's feeds run 20.27 um on TopMetal1 (2 um thick), 8 um wide at 20 um pitch, to the taps.

    Greenhouse's bar: 0.2 l (ln(2 l / (w + t)) + 0.5005 + (w + t) / 3 l) nH with l in mm is 8.370 pH. Grover's
    filaments at the strips' geometric mean distance of 19.73 um give 1.941 pH, so each side adds 6.43 pH.
    """
    runs = feeds.drawn_feeds(built("vco"))["inductor3"]
    assert runs["LA"].length == pytest.approx(20.27e-6, abs=0.01e-6)
    assert runs["LA"].metal == "TopMetal1" and runs["LA"].width == pytest.approx(8e-6)
    assert feeds.feed_inductance(runs["LA"], runs["LB"]) == pytest.approx(6.43e-12, rel=0.01, abs=0)


@pytest.mark.parametrize("model", ["inductor", "inductor3"])
def test_feeds_against_segment_summation(model):
    runs = feeds.drawn_feeds(built("vco"))[model]
    for end, other in (("LA", "LB"), ("LB", "LA")):
        closed = feeds.feed_inductance(runs[end], runs[other])
        summed = feeds.segment_sum(runs[end], runs[other])
        assert abs(closed - summed) <= 0.10 * summed, f"{model} {end}: {closed * 1e12:.2f} against {summed * 1e12:.2f} pH"


def test_aligned_filaments_match_grover():
    assert feeds.filament_mutual((0, 20e-6), (0, 20e-6), 5e-6) == pytest.approx(spiral_model._grover_mutual(20e-6, 5e-6), rel=1e-9, abs=0)
    shifted = feeds.filament_mutual((0, 20e-6), (10e-6, 30e-6), 5e-6)
    assert 0 < shifted < feeds.filament_mutual((0, 20e-6), (0, 20e-6), 5e-6)


def test_a_spiral_cell_has_only_its_short_leads():
    runs = feeds.drawn_feeds(built("spiral_tank"))["inductor3"]
    assert max(run.length for run in runs.values()) < 1e-6


def test_a_layout_without_spiral_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(feeds.FeedError, match="no spiral"):
        feeds.drawn_feeds(path)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(feeds.FeedError, match="no such file"):
        feeds.drawn_feeds(tmp_path / "none.gds")


def test_feed_inductance_shrinks_as_the_return_comes_close():
    runs = feeds.drawn_feeds(built("vco"))["inductor3"]
    near = feeds.Run("LB", "TopMetal1", "bottom", runs["LB"].start, runs["LB"].end, runs["LA"].high + 2000, runs["LA"].high + 10000)
    assert feeds.feed_inductance(runs["LA"], near) < feeds.feed_inductance(runs["LA"], runs["LB"])
    assert not math.isnan(feeds.segment_sum(runs["LA"], near))
