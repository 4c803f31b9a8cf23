import importlib.util
from pathlib import Path

import pytest

from delay_table import CHECK_POINTS, fit_points

CASES = Path(__file__).resolve().parent / "cases"
POINTS = fit_points() + list(CHECK_POINTS)


def bench():
    path = Path(__file__).resolve().parent.parent / "bench" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


module = bench()


# splitting the points

def test_split_by_hand():
    points = [(0, 0), (0, 127), (1, 0), (1, 127), (1, 1), (1, 2), (1, 4)]
    assert module.split_points(points, 3) == [[(0, (0, 0)), (3, (1, 127)), (6, (1, 4))],
                                              [(1, (0, 127)), (4, (1, 1))],
                                              [(2, (1, 0)), (5, (1, 2))]]


def test_one_part_is_the_whole_list_in_order():
    assert module.split_points(POINTS, 1) == [list(enumerate(POINTS))]


@pytest.mark.parametrize("parts", [0, -1, len(POINTS) + 1, 2.0, True, None])
def test_split_refuses_a_bad_count(parts):
    with pytest.raises(ValueError):
        module.split_points(POINTS, parts)


def test_split_refuses_no_points():
    with pytest.raises(ValueError):
        module.split_points([], 1)


def shares(plan):
    counts = {}
    for temperature, _ in plan:
        counts[temperature] = counts.get(temperature, 0) + 1
    return counts


@pytest.mark.parametrize("decks, expected", [(3, {125.0: 1, 25.0: 1, -40.0: 1}),
                                             (4, {125.0: 1, 25.0: 1, -40.0: 2}),
                                             (5, {125.0: 1, 25.0: 2, -40.0: 2}),
                                             (8, {125.0: 2, 25.0: 3, -40.0: 3}),
                                             (9, {125.0: 3, 25.0: 3, -40.0: 3})])
def test_plan_shares_by_hand(decks, expected):
    plan = module.deck_plan((125.0, 25.0, -40.0), POINTS, decks)
    assert len(plan) == decks
    assert shares(plan) == expected
    for temperature in expected:
        indices = sorted(index for other, runs in plan if other == temperature for index, _ in runs)
        assert indices == list(range(len(POINTS)))


def test_plan_gives_the_extra_deck_to_the_coldest_in_either_order():
    for order in ((125.0, 25.0, -40.0), (-40.0, 25.0, 125.0), (25.0, -40.0, 125.0)):
        assert shares(module.deck_plan(order, POINTS, 4)) == {125.0: 1, 25.0: 1, -40.0: 2}


def test_three_decks_are_the_single_deck_split():
    plan = module.deck_plan(module.TEMPERATURES, POINTS, 3)
    assert plan == [(temperature, list(enumerate(POINTS))) for temperature in module.TEMPERATURES]


@pytest.mark.parametrize("temperatures, decks", [((125.0, 25.0, -40.0), 2), ((25.0, 25.0, -40.0), 3),
                                                  ((), 3)])
def test_plan_refuses_too_few_decks_or_a_repeated_temperature(temperatures, decks):
    with pytest.raises(ValueError):
        module.deck_plan(temperatures, POINTS, decks)


def test_deck_names():
    assert module.deck_name(-40.0, 0, 1) == "first_edge_m40c"
    assert module.deck_name(125.0, 2, 3) == "first_edge_p125c_3"


# decks of a split

def run_blocks(deck):
    """The lines of each run of a deck, from its first alter to its delete, keyed by run index."""
    lines = deck.splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("alter"))
    blocks, current = {}, []
    for line in lines[first:]:
        if line == ".endc":
            break
        current.append(line)
        if line == "delete all":
            index = next(int(text.split()[2].split("_")[0][1:]) for text in current if text.startswith("meas"))
            blocks[index] = current
            current = []
    return lines[:first], blocks


def test_split_decks_share_the_start_and_the_runs_of_one_deck():
    env = {"vdd": 1.8, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    whole_start, whole = run_blocks(module.first_edge_deck(env, 25.0, list(enumerate(POINTS))))
    assert sorted(whole) == list(range(len(POINTS)))
    for runs in module.split_points(POINTS, 3):
        start, blocks = run_blocks(module.first_edge_deck(env, 25.0, runs))
        assert start == whole_start
        assert sorted(blocks) == [index for index, _ in runs]
        for index in blocks:
            assert blocks[index] == whole[index]


def test_deck_sets_band_and_code_of_its_index():
    env = {"vdd": 1.8, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    _, blocks = run_blocks(module.first_edge_deck(env, 25.0, [(11, (2, 5))]))
    assert "alter vband0 dc=0.0" in blocks[11] and "alter vband1 dc=1.8" in blocks[11]
    assert [line for line in blocks[11] if line.startswith("alter vc")] == \
        ["alter vc0 dc=1.8", "alter vc1 dc=0.0", "alter vc2 dc=1.8"] + [f"alter vc{bit} dc=0.0" for bit in range(3, 7)]


# joining the decks of a temperature

POINTS_THREE = [(0, 0), (1, 127), (3, 64)]


def deck_result(index, start=0.559e-9, vbn=0.9):
    values = {"m0": start, "m5": start + 1.25e-9, "m6": start + 1.5e-9, "m7": start + 1.75e-9, "m8": start + 2.0e-9,
              "vbn": vbn, "vbp": 0.65}
    return {f"p{index}_{node}": value for node, value in values.items()}


def two_decks(late=False, vbn=0.9):
    first = {**deck_result(0), **deck_result(2), "temp": 25.0}
    second = deck_result(1, start=2.559e-9 if late else 0.5586e-9, vbn=vbn)
    return [([(0, POINTS_THREE[0]), (2, POINTS_THREE[2])], first, 80.0),
            ([(1, POINTS_THREE[1])], second, 95.0)]


def test_decks_join_by_hand():
    temperature, delays, wall = module.temperature_delays(25.0, two_decks(), POINTS_THREE, 1.8)
    assert temperature == 25.0 and wall == 95.0
    assert list(delays) == POINTS_THREE
    for point in POINTS_THREE:
        assert delays[point] == pytest.approx([1250.0, 1500.0, 1750.0, 2000.0])


def test_start_spread_is_checked_across_decks():
    with pytest.raises(module.spice.SimulationError, match="tap 0 rose"):
        module.temperature_delays(25.0, two_decks(late=True), POINTS_THREE, 1.8)


def test_bias_is_checked_in_every_deck():
    with pytest.raises(module.spice.SimulationError, match="at the start"):
        module.temperature_delays(25.0, two_decks(vbn=7.9), POINTS_THREE, 1.8)


def test_a_point_missing_or_run_twice_is_refused():
    decks = two_decks()
    with pytest.raises(module.spice.SimulationError, match="once"):
        module.temperature_delays(25.0, decks[:1], POINTS_THREE, 1.8)
    with pytest.raises(module.spice.SimulationError, match="once"):
        module.temperature_delays(25.0, decks + decks[1:], POINTS_THREE, 1.8)


def test_a_deck_does_not_lend_its_measures_to_another_point():
    decks = two_decks()
    decks[0] = (decks[0][0], {**decks[0][1], **deck_result(1)}, decks[0][2])
    decks[1] = (decks[1][0], {}, decks[1][2])
    with pytest.raises(module.spice.SimulationError, match="missing"):
        module.temperature_delays(25.0, decks, POINTS_THREE, 1.8)


# processes from free memory

@pytest.mark.parametrize("free, decks", [(2.0, 3), (9.1, 3), (9.3, 4), (12.0, 6), (15.8, 9), (15.6, 8), (100.0, 9)])
def test_deck_count_by_hand(free, decks):
    assert module.deck_count(free) == decks


@pytest.mark.parametrize("free", [-1.0, float("nan")])
def test_deck_count_refuses_a_garbled_figure(free):
    with pytest.raises(ValueError):
        module.deck_count(free)


def test_memory_read_from_meminfo():
    assert module.available_gb(CASES / "meminfo_12gb.txt") == pytest.approx(12.0)
    assert module.process_count("", CASES / "meminfo_12gb.txt") == (6, pytest.approx(12.0))


@pytest.mark.parametrize("name", ["meminfo_no_available.txt", "meminfo_missing.txt"])
def test_memory_unreadable_fails(name):
    with pytest.raises(module.spice.SimulationError):
        module.process_count("", CASES / name)


def test_setting_overrides_memory():
    assert module.process_count("5", CASES / "meminfo_missing.txt") == (5, None)


@pytest.mark.parametrize("setting", ["2", "10", "ten", "4.5"])
def test_setting_outside_the_range_fails(setting):
    with pytest.raises(ValueError):
        module.process_count(setting, CASES / "meminfo_12gb.txt")


# running a plan

def fake_decks(monkeypatch, late_deck=None):
    names = []

    def measure_deck(env, temperature, runs, name, admission=None, kind="first_edge"):
        names.append(name)
        start = 2.559e-9 if name == late_deck else 0.559e-9
        result = {}
        for index, _ in runs:
            result.update(deck_result(index, start=start))
        return result, 10.0 * len(names)

    monkeypatch.setattr(module, "measure_deck", measure_deck)
    return names


def test_plan_runs_every_deck_and_joins_each_temperature(monkeypatch):
    names = fake_decks(monkeypatch)
    env = {"vdd": 1.8}
    measured = module.measure_decks(env, module.deck_plan((125.0, 25.0, -40.0), POINTS, 5), POINTS, 5)
    assert sorted(names) == ["first_edge_m40c_1", "first_edge_m40c_2", "first_edge_p125c",
                             "first_edge_p25c_1", "first_edge_p25c_2"]
    assert [temperature for temperature, _, _ in measured] == [125.0, 25.0, -40.0]
    for _, delays, _ in measured:
        assert list(delays) == POINTS
        assert delays[POINTS[-1]] == pytest.approx([1250.0, 1500.0, 1750.0, 2000.0])


def test_a_late_deck_fails_its_temperature(monkeypatch):
    fake_decks(monkeypatch, late_deck="first_edge_m40c_2")
    with pytest.raises(module.spice.SimulationError, match="tap 0 rose"):
        module.measure_decks({"vdd": 1.8}, module.deck_plan((125.0, 25.0, -40.0), POINTS, 4), POINTS, 4)


def test_one_temperature_keeps_its_single_deck(monkeypatch):
    names = fake_decks(monkeypatch)
    temperature, delays, wall = module.measure_temperature({"vdd": 1.8}, 25.0, POINTS[:9])
    assert names == ["first_edge_p25c"]
    assert temperature == 25.0 and wall == 10.0 and list(delays) == POINTS[:9]


# admission of decks beyond the fewest

def meminfo(path, free_gb):
    path.write_text(f"MemTotal:       24000000 kB\nMemAvailable:   {int(free_gb * 2**20)} kB\n")
    return path


def test_decks_are_admitted_coldest_first_one_temperature_at_a_time(monkeypatch):
    names = fake_decks(monkeypatch)
    module.measure_decks({"vdd": 1.8}, module.deck_plan((125.0, 25.0, -40.0), POINTS, 6), POINTS, 1)
    assert names == ["first_edge_m40c_1", "first_edge_p25c_1", "first_edge_p125c_1",
                     "first_edge_m40c_2", "first_edge_p25c_2", "first_edge_p125c_2"]


def test_fewest_decks_enter_without_memory(tmp_path, monkeypatch):
    monkeypatch.setattr(module, "EXPANSION_S", 0.0)
    admission = module.Admission(meminfo(tmp_path / "meminfo", 0.5))
    entered = [admission.__enter__() for _ in range(module.FEWEST_DECKS)]
    assert admission.running == module.FEWEST_DECKS == len(entered)


def test_a_deck_beyond_the_fewest_waits_for_memory_or_a_finished_deck(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(module, "EXPANSION_S", 0.0)
    monkeypatch.setattr(module, "POLL_S", 0.01)
    admission = module.Admission(meminfo(tmp_path / "meminfo", module.RESERVE_GB + 0.5 * module.DECK_GB))
    for _ in range(module.FEWEST_DECKS):
        admission.__enter__()
    extra = threading.Thread(target=admission.__enter__)
    extra.start()
    extra.join(0.2)
    assert extra.is_alive() and admission.running == module.FEWEST_DECKS
    admission.__exit__(None, None, None)
    extra.join(1.0)
    assert not extra.is_alive() and admission.running == module.FEWEST_DECKS


def test_a_deck_beyond_the_fewest_enters_with_memory_free(tmp_path, monkeypatch):
    monkeypatch.setattr(module, "EXPANSION_S", 0.0)
    admission = module.Admission(meminfo(tmp_path / "meminfo", module.RESERVE_GB + 2 * module.DECK_GB))
    for _ in range(module.FEWEST_DECKS + 1):
        admission.__enter__()
    assert admission.running == module.FEWEST_DECKS + 1


def test_a_deck_beyond_the_fewest_waits_for_the_last_one_to_expand(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(module, "EXPANSION_S", 0.3)
    monkeypatch.setattr(module, "POLL_S", 0.01)
    admission = module.Admission(meminfo(tmp_path / "meminfo", module.RESERVE_GB + 9 * module.DECK_GB))
    for _ in range(module.FEWEST_DECKS):
        admission.__enter__()
    extra = threading.Thread(target=admission.__enter__)
    extra.start()
    extra.join(0.1)
    assert extra.is_alive()
    extra.join(1.0)
    assert not extra.is_alive() and admission.running == module.FEWEST_DECKS + 1


def test_admission_fails_without_a_memory_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(module, "EXPANSION_S", 0.0)
    path = tmp_path / "meminfo"
    path.write_text("MemTotal: 1 kB\n")
    admission = module.Admission(path)
    for _ in range(module.FEWEST_DECKS):
        admission.__enter__()
    with pytest.raises(module.spice.SimulationError):
        admission.__enter__()
