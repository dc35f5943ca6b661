"""Crossing table tests"""

import crossings
import spice


def test_verdict_marks_both_limits():
    assert crossings.verdict(0.5, 0.9, None) == "fails"
    assert crossings.verdict(0.95, 0.9, None) == ""
    assert crossings.verdict(0.3, None, 0.29) == "fails"
    assert crossings.verdict(0.2, None, 0.29) == ""
    assert crossings.verdict(0.85, 0.5, 0.8) == "fails"
    assert crossings.verdict(0.45, 0.5, 0.8) == "fails"
    assert crossings.verdict(None, 0.5, 0.8) == "not run"


def test_missing_and_garbled_runs_read_as_not_run(tmp_path):
    names = ["fast", "slow"]
    good = tmp_path / "buffer" / "spec" / "buffer" / "fast"
    good.mkdir(parents=True)
    (good / "run.log").write_text("gain_min = 0.95\nphase_margin_deg = 66\n")
    garbled = tmp_path / "cdac_settle" / "spec" / "cdac_settle" / "fast"
    garbled.mkdir(parents=True)
    (garbled / "run.log").write_text("Error: no such vector\n")
    figures = crossings.collect(tmp_path, names)
    assert figures["buffer", "fast"]["gain_min"] == 0.95
    assert figures["buffer", "slow"] is None
    assert figures["cdac_settle", "fast"] is None
    body, misses = crossings.table(figures, names)
    assert "Buffer at slow: gain over 0.1 to 0.3 V not run" in misses
    assert not any(miss.startswith("Buffer at fast: gain") for miss in misses)
    assert "0.95" in body


def test_worst_of_a_column_is_marked_in_either_order(tmp_path):
    for order in (["a", "b"], ["b", "a"]):
        figures = {(bench, name): None for _, bench, _ in crossings.BLOCKS for name in order}
        figures["buffer", "a"] = {"gain_min": 0.95, "phase_margin_deg": 66, "bias_current_ua": 20}
        figures["buffer", "b"] = {"gain_min": 0.63, "phase_margin_deg": 76, "bias_current_ua": 20}
        _, misses = crossings.table(figures, order)
        assert "Buffer at b: gain over 0.1 to 0.3 V fails (0.63)" in misses
        assert not any(miss.startswith("Buffer at a: gain") for miss in misses)


def test_expand_leaves_out_a_cell_that_the_netlist_defines(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt maazo_phase_gate phase on on_b off off_b late_b vdd vss\n.ends\n")
    text = ".include $ROOT/cells/maazo_phase_gate.spice\n.include $ROOT/benches/residue_gates.spice\n"
    expanded = spice.expand(text, netlist)
    assert ".subckt maazo_phase_gate" not in expanded
    assert "Xgate_amplify" in expanded
    assert ".subckt maazo_phase_gate" in spice.expand(text)
