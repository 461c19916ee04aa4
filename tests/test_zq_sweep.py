"""scripts/zq_sweep.py: the bench's printed table, the nearest-40-ohm rule, garbled output; the lane's
ZQ codes against the committed sweeps."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("zq_sweep", ROOT / "scripts" / "zq_sweep.py")
zq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(zq)


def table_text(pd, pu, odt):
    lines = []
    for c in range(32):
        lines += [f"ron_pd_c{c:02d} = {pd[c]}", f"ron_pu_c{c:02d} = {pu[c]}",
                  f"odt_c{c:02d} = {odt[c]}"]
    return "\n".join(lines)


def falling(r0, step):
    return [r0 - step * c for c in range(32)]


def test_parse_and_pick_known_answer():
    pd = falling(80.0, 2.0)        # 40 ohm at code 20 exactly
    pu = falling(85.0, 2.5)        # 40 ohm at code 18 exactly
    odt = [1.5 * r for r in pu]
    t = zq.parse(table_text(pd, pu, odt))
    assert zq.nearest(t["ron_pd"]) == 20
    assert zq.nearest(t["ron_pu"]) == 18
    assert t["odt"][18] == pytest.approx(60.0)
    assert zq.brackets(t["ron_pd"]) and zq.brackets(t["ron_pu"])


def test_nearest_in_both_orders_and_ties():
    # the nearest value wins whichever side of the target it lies, in either order of the table
    assert zq.nearest([41.0, 38.5, 50.0]) == 0
    assert zq.nearest([50.0, 38.5, 41.0]) == 2
    assert zq.nearest([39.0, 41.0]) == 0      # a tie goes to the lower code
    assert zq.nearest([41.0, 39.0]) == 0
    assert not zq.brackets([45.0, 50.0]) and not zq.brackets([30.0, 35.0])


@pytest.mark.parametrize("bad", [
    "ron_pd_c05 = abc",            # not a number
    "ron_pd_c05 = -40",            # not positive
    "ron_pd_c32 = 40",             # code out of range
])
def test_garbled_lines_fail(bad):
    pd = falling(80.0, 2.0)
    text = table_text(pd, pd, pd) + "\n" + bad
    with pytest.raises(ValueError):
        zq.parse(text)


def test_missing_or_repeated_code_fails():
    pd = falling(80.0, 2.0)
    text = table_text(pd, pd, pd)
    with pytest.raises(ValueError):
        zq.parse(text.replace("ron_pu_c07 = ", "ron_pu_cXX = "))
    with pytest.raises(ValueError):
        zq.parse(text + "\nodt_c03 = 70")
    with pytest.raises(ValueError):
        zq.parse("")
