import math
from pathlib import Path

import pytest

import lock_search
from lock_search import check_same_draw, operating_bias

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# same draw in every deck of a sample

def test_operating_bias_takes_last_table():
    assert operating_bias(CASES / "op_two_tables.txt") == pytest.approx(1.14766)


@pytest.mark.parametrize("name", ["op_no_table.txt", "op_no_vbn.txt", "op_garbled_vbn.txt", "missing.txt"])
def test_operating_bias_rejects_bad_log(name):
    with pytest.raises(ValueError):
        operating_bias(CASES / name)


def test_same_draw_check(tmp_path):
    folder = tmp_path / "line"
    folder.mkdir()
    (folder / "search.log").write_text((CASES / "op_two_tables.txt").read_text())
    env = {"dir": tmp_path}
    check_same_draw(env, 1.14766 + 0.5e-3)
    check_same_draw(env, 1.14766 - 0.5e-3)
    with pytest.raises(ValueError):
        check_same_draw(env, 1.14766 + 2e-3)
    with pytest.raises(ValueError):
        check_same_draw(env, 1.14766 - 2e-3)
    with pytest.raises(ValueError):
        check_same_draw({"dir": tmp_path / "none"}, 1.14766)


def test_deck_order_of_the_lock_search():
    lines = lock_search.shared_instances() + lock_search.main_line_instances("0", "vdd")
    assert [text.split()[0] for text in lines[:3]] == ["xbuf", "xbias", "xline"]
    assert lines[0].endswith("ref_buf") and lines[1].endswith("bias_gen") and lines[2].endswith("line")
    assert [text.split()[0] for text in lines[3:]] == [f"xload{tap}" for tap in range(9)]
