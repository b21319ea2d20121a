import json
import re
from pathlib import Path

from allpin import shrink

ROOT = Path(__file__).parents[1]


def errors(*values):
    return {corner: (value, value is not None) for corner, value in zip(shrink.CORNERS, values)}


def test_mildest_breaking_shrink_wins():
    table = [(0.8, errors(0.1, 0.2, 0.1, 0.1, 0.1)), (0.5, errors(0.3, 1.2, 0.1, 0.1, 0.1)),
             (0.3, errors(0.3, 2.0, 0.1, 0.1, 0.1))]
    assert shrink.choose(table) == (0.5, True)


def test_margin_just_past():
    assert shrink.choose([(0.5, errors(1.0001, 0.1, 0.1, 0.1, 0.1))]) == (0.5, True)
    assert shrink.choose([(0.5, errors(0.9999, 0.1, 0.1, 0.1, 0.1))]) == (0.5, False)


def test_nearest_when_none_breaks_in_either_order():
    table = [(0.5, errors(0.2, 0.1, 0.1, 0.1, 0.1)), (0.3, errors(0.1, 0.4, 0.1, 0.1, 0.1))]
    assert shrink.choose(table) == (0.3, False)
    assert shrink.choose(list(reversed(table))) == (0.3, False)


def test_undefined_corners_rule_a_factor_out():
    table = [(0.2, errors(0.1, 0.1, 0.1, 0.1, 0.1)), (0.1, errors(3.0, None, 0.1, 0.1, 0.1))]
    assert shrink.choose(table) == (0.2, False)
    assert shrink.choose([(0.1, errors(None, None, None, None, None))]) == (None, False)


def test_the_planted_width_is_the_tools_choice(capsys):
    # Needs make tables first; without them allpin shrink fails and so does the test.
    assert shrink.main([]) == 0
    chosen = float(re.search(r"chosen factor = (\S+),", capsys.readouterr().out).group(1))
    committed = json.loads((ROOT / "design/negative_sensor/sizing.json").read_text())["device"]["M1"]["w"]
    planted = re.search(r'^\+\s+"w": (\S+),$', (ROOT / "tests/faults/shrunk_m1.patch").read_text(), re.M)
    assert float(planted.group(1)) == round(chosen * committed, 4)
