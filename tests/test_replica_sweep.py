import pytest

from replica_sweep import corner_temperature, offsets


def test_offsets_cover_a_step_each_way():
    assert offsets(10.0, 2) == [-10.0, -5.0, 0.0, 5.0, 10.0]
    assert offsets(7.0, 10)[0] == pytest.approx(-7.0) and offsets(7.0, 10)[-1] == pytest.approx(7.0)
    assert len(offsets(7.0, 10)) == 21


def test_corner_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 method=trap\n.temp -40\n")
    assert corner_temperature(header) == -40.0
    header.write_text(".temp 125\n.include cells.spice\n")
    assert corner_temperature(header) == 125.0


@pytest.mark.parametrize("text", [".option seed=1\n", ".temp 25\n.temp 125\n", ".temp warm\n"])
def test_corner_temperature_refuses_a_header_without_one_number(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(ValueError):
        corner_temperature(header)
