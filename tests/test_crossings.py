import pytest

import crossings
from crossings import CROSSINGS, crossing_header, figures

TYPICAL = """* tt
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.temp 25
.param vdd=1.8
"""


def kit(tmp_path):
    for crossing in CROSSINGS:
        process, passives = crossing["process"], crossing["passives"]
        names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
                 f"continuous/parameters_cap_{passives}.spice", f"corners/{process}.spice",
                 f"corners/{process}/specialized_cells.spice", f"rescap/res_{passives}__cap_{passives}.spice",
                 f"rescap/res_{passives}__cap_{passives}__lin.spice"]
        for name in names:
            path = tmp_path / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return TYPICAL.format(kit=tmp_path)


def test_each_crossing_takes_its_process_passives_supply_and_temperature(tmp_path):
    typical = kit(tmp_path)
    header = crossing_header(typical, CROSSINGS[1])
    assert header.splitlines()[0] == "* ff_hot"
    assert f"{tmp_path}/corners/ff.spice" in header and f"{tmp_path}/rescap/res_low__cap_low__lin.spice" in header
    assert ".temp 125\n" in header and ".param vdd=1.71\n" in header
    assert "_tt" not in header and "typical" not in header and "nom" not in header


def test_a_header_of_another_form_is_refused(tmp_path):
    typical = kit(tmp_path).replace(".temp 25\n", "")
    with pytest.raises(ValueError, match="temp"):
        crossing_header(typical, CROSSINGS[0])


def test_a_kit_file_that_is_missing_is_refused(tmp_path):
    typical = kit(tmp_path)
    (tmp_path / "corners" / "ss.spice").unlink()
    with pytest.raises(ValueError, match="the kit has no"):
        crossing_header(typical, CROSSINGS[0])


def test_figures_are_read_and_a_missing_one_fails():
    output = "spare_codes = 7\nband_overlap_codes = 100\nbest_band = 0\nspan = 1.838\n"
    assert figures(output) == {"spare_codes": 7.0, "band_overlap_codes": 100.0, "best_band": 0.0, "span": 1.838}
    with pytest.raises(crossings.spice.SimulationError):
        figures("spare_codes = 7\n")
