"""FIA trim search tests"""

import inspect
import re

import pytest

import fia_trim
import spice


def gains(values):
    table = dict(enumerate(values))
    asked = []

    def gain_at(code):
        asked.append(code)
        return table[code]
    return gain_at, asked


def test_search_picks_the_code_nearest_the_target():
    gain_at, asked = gains([7.0, 7.3, 7.6, 7.9, 8.3, 8.6, 8.9, 9.2])
    assert fia_trim.search(gain_at) == 3
    assert len(set(asked)) <= 4
    gain_at, _ = gains([7.0, 7.3, 7.6, 7.85, 8.1, 8.6, 8.9, 9.2])
    assert fia_trim.search(gain_at) == 4


def test_search_holds_at_both_ends():
    low, _ = gains([8.5, 8.8, 9.0, 9.2, 9.4, 9.6, 9.8, 10.0])
    high, _ = gains([6.0, 6.2, 6.4, 6.6, 6.8, 7.0, 7.2, 7.4])
    assert fia_trim.search(low) == 0
    assert fia_trim.search(high) == 7


def test_room_header_sets_27_c_and_1v8():
    text = "* ss_cold\n.temp -40\n.param vdd=1.62\n.param fclk=2e7\n"
    room = fia_trim.room_header(text)
    assert ".temp 27" in room and ".param vdd=1.8" in room and "-40" not in room and "1.62" not in room


def test_room_header_refuses_a_garbled_header():
    with pytest.raises(SystemExit):
        fia_trim.room_header("* no temperature here\n.param vdd=1.62\n")


def test_simulate_takes_the_clock_without_a_default():
    parameter = inspect.signature(fia_trim.simulate).parameters["fclk"]
    assert parameter.default is inspect.Parameter.empty


def test_timing_follows_the_clock():
    slow, fast = fia_trim.timing(20e6), fia_trim.timing(40e6)
    assert float(slow["first_pass"]) == pytest.approx(300e-9)
    assert float(slow["clock_high"]) == pytest.approx(49.8e-9)
    assert float(slow["load_first"]) == pytest.approx(349.9e-9)
    assert float(fast["first_pass"]) == pytest.approx(150e-9)
    assert float(fast["clock_high"]) == pytest.approx(24.8e-9)
    assert float(fast["load_first"]) == pytest.approx(174.9e-9)
    assert float(fast["share2"]) - float(fast["share1"]) == pytest.approx(12.5e-9)


def test_timing_refuses_a_missing_or_garbled_clock():
    for clock in (None, "20e6", float("nan"), 0.0, -20e6):
        with pytest.raises(SystemExit):
            fia_trim.timing(clock)


def test_main_refuses_a_missing_clock(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name.lower()
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    with pytest.raises(SystemExit):
        fia_trim.main()


def wire_loads(text, rename=None):
    """Each wire estimate's net and value, with the core's net names renamed to the bench's."""
    rename = rename or {}
    found = re.findall(r"(?m)^Cwire_\w+\s+(\S+)\s+\S+\s+(\S+)\s*$", text)
    return {rename.get(net, net): value for net, value in found}


def test_bench_loads_the_fia_as_the_core_does():
    core = (spice.ROOT / "core" / "maazo_core.spice").read_text()
    # Name the core's nets as the bench names them; the buffer's second pair is not in the bench
    bench_names = {"fia_outp": "outp", "fia_outn": "outn", "filter_p": "filterp", "filter_n": "filtern"}
    expected = {net: value for net, value in wire_loads(core, bench_names).items() if not net.startswith("second_")}
    print(f"core wire estimates on the bench's nets: {len(expected)}")
    assert wire_loads(fia_trim.BENCH) == expected
