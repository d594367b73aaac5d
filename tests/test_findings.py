# ----------------------------------------------------------------------------
# test_findings.py : finding limits, edges and the findings report
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from weighpins.kit import pdk as kit
from weighpins.cells.logic import SideState
from weighpins.model import predict
from weighpins.measure import devices, matching
from weighpins.measure.pincap import CellOutcome, PinValue, StateValue
from weighpins.write import findings, report
from weighpins import cli, flow

FEMTO  = 1e-15
MILLER = 0.30
CORNER = "tt_025C_1v80"
LATCH  = "sky130_fd_sc_hd__dlxtp_1"
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


# ----------------------------------------------------------------------------
# Rise/fall asymmetry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, edge", [(2.206, 2.000, "rise"), (2.000, 2.206, "fall")])
def test_asymmetry_past_limit_names_edge(rise, fall, edge):
    found = findings.asymmetry("a21oi", "A1", rise * FEMTO, fall * FEMTO)
    assert (found.kind, found.cell, found.pin, found.edge) == ("rise/fall asymmetry", "a21oi", "A1", edge)
    assert found.value == near(0.103)
    assert f"rise_capacitance {rise:.3f} fF, fall_capacitance {fall:.3f} fF" in found.text
    assert f"the {edge} is 10.3 % larger (limit 10 %)" in found.text


@pytest.mark.parametrize("rise, fall", [(2.198, 2.000), (2.000, 2.198)])
def test_asymmetry_inside_limit(rise, fall):
    assert findings.asymmetry("a21oi", "A1", rise * FEMTO, fall * FEMTO) is None


def test_asymmetry_without_edges():
    assert findings.asymmetry("ebufn", "Z", None, 2 * FEMTO) is None


@pytest.mark.parametrize("rise, fall", [(2.0, 0.0), (0.0, 2.0), (2.0, -1.0)])
def test_asymmetry_zero_or_negative_raises(rise, fall):
    with pytest.raises(ValueError, match="a21oi A1"):
        findings.asymmetry("a21oi", "A1", rise * FEMTO, fall * FEMTO)


# ----------------------------------------------------------------------------
# Miller share
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limit, miller, expected", [(0.30, 1.22, 0.305), (0.50, 2.02, 0.505)])
def test_miller_past_given_limit(limit, miller, expected):
    found = findings.miller_share("a21oi", "B1", miller * FEMTO, 4.0 * FEMTO, limit)
    assert (found.kind, found.edge) == ("Miller share", "settled")
    assert found.value == near(expected)
    assert f"Miller part {miller:.3f} fF of a switching value 4.000 fF, {100 * expected:.1f} %" in found.text
    assert f"(limit {100 * limit:.0f} %)" in found.text


@pytest.mark.parametrize("limit, miller", [(0.30, 1.18), (0.50, 1.98)])
def test_miller_inside_given_limit(limit, miller):
    assert findings.miller_share("a21oi", "B1", miller * FEMTO, 4.0 * FEMTO, limit) is None


@pytest.mark.parametrize("switching", [0.0, -4.0])
def test_miller_zero_or_negative_switching_raises(switching):
    with pytest.raises(ValueError, match="a21oi B1"):
        findings.miller_share("a21oi", "B1", 1.0 * FEMTO, switching * FEMTO, MILLER)


# ----------------------------------------------------------------------------
# Shipped disagreement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("measured, sign", [(5.02, "+"), (2.98, "-")])
@pytest.mark.parametrize("attribute, edge", [("capacitance", "settled"), ("rise_capacitance", "rise"),
                                             ("fall_capacitance", "fall")])
def test_shipped_past_limit(measured, sign, attribute, edge):
    found = findings.shipped("a21oi", "A2", attribute, measured * FEMTO, 4.0 * FEMTO)
    assert (found.kind, found.edge) == ("shipped disagreement", edge)
    assert found.value == near(0.255)
    assert f"{attribute} {measured:.3f} fF measured, 4.000 fF shipped, {sign}25.5 % (limit 25 %)" in found.text


@pytest.mark.parametrize("measured", [4.98, 3.02])
def test_shipped_inside_limit(measured):
    assert findings.shipped("a21oi", "A2", "capacitance", measured * FEMTO, 4.0 * FEMTO) is None


@pytest.mark.parametrize("reference", [0.0, -4.0])
def test_shipped_zero_or_negative_reference_raises(reference):
    with pytest.raises(ValueError, match="a21oi A2: the shipped capacitance"):
        findings.shipped("a21oi", "A2", "capacitance", 4.0 * FEMTO, reference * FEMTO)


def test_shipped_without_reference():
    assert findings.shipped("a21oi", "A2", "rise_capacitance", 4.0 * FEMTO, None) is None


# ----------------------------------------------------------------------------
# Whole outcome set and report
# ----------------------------------------------------------------------------

def state(pin, label, kind, settled):
    side = SideState(pin, (("B1", label),), kind)
    return StateValue(pin, side, 2e-9, settled * FEMTO, settled * FEMTO, settled * FEMTO, settled * FEMTO, 0.0)


def femto(value):
    return None if value is None else value * FEMTO


def pin_value(cell, pin, capacitance, rise, fall, miller, states, note=""):
    return PinValue(cell.name, pin, cell.classes[pin], states, femto(capacitance), femto(rise), femto(fall),
                    states[0].state if states else None, femto(miller), note)


@pytest.fixture
def outcome_set(hand_cell):
    ebufn = hand_cell("ebufn", ["A", "TE_B"], {"Z": "A"}, {"Z": "TE_B"})
    a21oi = hand_cell("a21oi", ["A1", "A2", "B1"], {"Y": "(!A1&!B1) | (!A2&!B1)"})
    mixed = [state("A1", 0, "switching", 4.0), state("A1", 1, "held", 2.5)]
    quiet = [state("A2", 0, "switching", 4.0), state("A2", 1, "held", 3.8)]
    outcomes = {
        "a21oi": CellOutcome(a21oi, {
            "A1": pin_value(a21oi, "A1", 4.0, 2.3, 2.0, 1.5, mixed),
            "A2": pin_value(a21oi, "A2", 4.0, 2.0, 2.0, 0.2, quiet),
        }),
        "ebufn": CellOutcome(ebufn, {
            "Z": pin_value(ebufn, "Z", 6.4, None, None, None, [state("Z", 1, "held", 6.4)],
                           "no switching side state, so no Miller part"),
        }),
    }
    shipped = {"a21oi": {"A1": {"capacitance": 3.0 * FEMTO}, "A2": {"capacitance": 4.0 * FEMTO, "rise_capacitance": 2.1 * FEMTO}},
               "ebufn": {"Z": {"capacitance": 5.0 * FEMTO}}}
    return outcomes, shipped


def test_all_findings_over_outcome_set(outcome_set):
    found = findings.all_findings(*outcome_set, MILLER)
    assert sorted((item.kind, item.cell, item.pin, item.edge) for item in found) == [
        ("Miller share", "a21oi", "A1", "settled"),
        ("rise/fall asymmetry", "a21oi", "A1", "rise"),
        ("shipped disagreement", "a21oi", "A1", "settled"),
        ("shipped disagreement", "ebufn", "Z", "settled"),
    ]


def test_markdown_counts_each_kind(outcome_set):
    outcomes, shipped = outcome_set
    found = findings.all_findings(outcomes, shipped, MILLER)
    text = findings.markdown(found, outcomes, CORNER, "weighpins figures", "abc1234", MILLER, [], {},
                             skipped=[], own=False)
    assert text.startswith("# Findings at tt_025C_1v80\n")
    assert "| rise/fall asymmetry | 1 |" in text
    assert "| Miller share | 1 |" in text
    assert "| shipped disagreement | 2 |" in text
    assert "| a21oi | A1 | rise | rise_capacitance 2.300 fF, fall_capacitance 2.000 fF" in text
    assert "- ebufn Z: no switching side state, so no Miller part." in text


def test_markdown_without_findings(outcome_set):
    outcomes, _ = outcome_set
    text = findings.markdown([], outcomes, CORNER, "weighpins figures", "abc1234", MILLER, [], {}, skipped=[], own=False)
    for kind in ("rise/fall asymmetry", "Miller share", "shipped disagreement", "definition spread", "hand model error"):
        assert f"| {kind} | 0 |" in text
    assert text.count("No pin crosses this limit.") == 5


def test_markdown_counts_pins_not_rows(outcome_set):
    outcomes, _ = outcome_set
    errors = [("wp_inv_1", "Y", edge, "R_eq", 2000.0, 1000.0, 1.0) for edge in ("rise", "fall")]
    errors += [("wp_inv_1", "Y", "fall", "intrinsic load", 2e-15, 1e-15, 1.0)]
    found = findings.part_errors(errors) + [findings.model_error("wp_inv_1", "A", 2e-15, 1e-15)]
    found += [findings.shipped("a21oi", "A1", attribute, 2e-15, 1e-15) for attribute in ATTRIBUTES]
    assert len(found) == 7
    text = findings.markdown(found, outcomes, CORNER, "weighpins run", "abc1234", MILLER, [], {}, skipped=[], own=False)
    assert "| hand model error | 2 |" in text
    assert "| shipped disagreement | 1 |" in text
    assert text.count("| wp_inv_1 | Y |") == 3


# ----------------------------------------------------------------------------
# Rules not applied
# ----------------------------------------------------------------------------

@pytest.fixture
def partial_pins(hand_cell):
    """a21oi with a pin lacking rise, one lacking fall, one that the kit ships no capacitance for and one complete."""
    a21oi = hand_cell("a21oi", ["A1", "A2", "B1", "B2"], {"Y": "!((A1&A2) | (B1&B2))"})
    held = [state("A1", 1, "held", 2.0)]
    outcomes = {"a21oi": CellOutcome(a21oi, {
        "A1": pin_value(a21oi, "A1", 2.0, None, 2.0, None, held),
        "A2": pin_value(a21oi, "A2", 2.0, 2.0, None, None, held),
        "B1": pin_value(a21oi, "B1", 2.0, 2.0, 2.0, None, held),
        "B2": pin_value(a21oi, "B2", 2.0, 2.0, 2.0, None, held),
    })}
    every = {attribute: 2.0 * FEMTO for attribute in ATTRIBUTES}
    shipped = {"a21oi": {"A1": every, "A2": every, "B2": every,
                         "B1": {"rise_capacitance": 2.0 * FEMTO, "fall_capacitance": 2.0 * FEMTO}}}
    return outcomes, shipped


def test_rules_not_applied_name_pin_and_reason(partial_pins):
    assert findings.not_applied(*partial_pins) == [
        ("rise/fall asymmetry", "a21oi", "A1", "no rise_capacitance measured"),
        ("shipped disagreement", "a21oi", "A1", "no rise_capacitance measured"),
        ("rise/fall asymmetry", "a21oi", "A2", "no fall_capacitance measured"),
        ("shipped disagreement", "a21oi", "A2", "no fall_capacitance measured"),
        ("shipped disagreement", "a21oi", "B1", "no shipped capacitance in the kit's Liberty"),
    ]


def test_rules_not_applied_to_a_pin_lacking_both(outcome_set):
    outcomes, shipped = outcome_set
    rows = [row for row in findings.not_applied(outcomes, shipped) if row[1] == "ebufn"]
    assert rows == [("rise/fall asymmetry", "ebufn", "Z", "no rise_capacitance or fall_capacitance measured"),
                    ("shipped disagreement", "ebufn", "Z", "no rise_capacitance or fall_capacitance measured")]


def test_own_cells_skip_the_shipped_rule_alone(partial_pins):
    outcomes, _ = partial_pins
    assert findings.not_applied(outcomes, None) == [
        ("rise/fall asymmetry", "a21oi", "A1", "no rise_capacitance measured"),
        ("rise/fall asymmetry", "a21oi", "A2", "no fall_capacitance measured"),
    ]


def test_report_lists_rules_not_applied(outcome_set, partial_pins, hand_cell, tmp_path):
    inverter = hand_cell("wp_inv_1", ["A"], {"Y": "!A"})
    own = flow.Characterised("own", kit.parse_corner(CORNER), None, {"wp_inv_1": CellOutcome(inverter, {
        "A": pin_value(inverter, "A", 2.0, None, 2.0, None, [state("A", 1, "held", 2.0)])})}, {}, {})
    arguments, run = SimpleNamespace(miller_share=MILLER), SimpleNamespace(reports=tmp_path, commit="abc1234")
    flow.write_findings([kit_result(partial_pins), own], arguments, run, "weighpins findings")
    text = (tmp_path / f"findings_{CORNER}.md").read_text().split("## Rules not applied")[1]
    assert "| a21oi | B1 | shipped disagreement | no shipped capacitance in the kit's Liberty |" in text
    assert "| a21oi | A1 | rise/fall asymmetry | no rise_capacitance measured |" in text
    assert "| a21oi | A2 | rise/fall asymmetry | no fall_capacitance measured |" in text
    assert "| wp_inv_1 | A | rise/fall asymmetry | no rise_capacitance measured |" in text
    assert "| wp_inv_1 | A | shipped" not in text
    assert text.count("The shipped disagreement rule does not apply to the own cells") == 1
    assert "| a21oi | B2 |" not in text


def test_report_says_when_every_rule_applies(partial_pins):
    outcomes, shipped = partial_pins
    del outcomes["a21oi"].pins["A1"], outcomes["a21oi"].pins["A2"], outcomes["a21oi"].pins["B1"]
    skipped = findings.not_applied(outcomes, shipped)
    text = findings.markdown([], outcomes, CORNER, "weighpins run", "abc1234", MILLER, [], {}, skipped=skipped, own=False)
    assert skipped == []
    assert "The rise/fall asymmetry and shipped disagreement rules apply to every pin." in text
    assert "does not apply to the own cells" not in text


# ----------------------------------------------------------------------------
# Inputs never computed and cells left out
# ----------------------------------------------------------------------------

@pytest.fixture
def command_line(monkeypatch, tmp_path):
    monkeypatch.delenv("MAKELEVEL", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)

    def main(results):
        def characterise(self, library, corner_name, names):
            return results.get(library) or flow.Characterised(library, kit.parse_corner(corner_name), None, {}, {}, {})
        monkeypatch.setattr(flow.Run, "characterise", characterise)
        code = cli.main(["findings", "--build", str(tmp_path / "build"), "--reports", str(tmp_path / "reports")])
        return code, (tmp_path / "reports" / f"findings_{CORNER}.md").read_text()
    return main


def kit_result(outcome_set, **fields):
    outcomes, shipped = outcome_set
    return flow.Characterised("kit", kit.parse_corner(CORNER), None, outcomes, {}, shipped, **fields)


def test_report_without_device_sweeps_says_so(outcome_set, tmp_path):
    arguments, run = SimpleNamespace(miller_share=MILLER), SimpleNamespace(reports=tmp_path, commit="abc1234")
    problems = flow.write_findings([kit_result(outcome_set)], arguments, run, "weighpins findings")
    text = (tmp_path / f"findings_{CORNER}.md").read_text()
    assert "| hand model error | 0, incomplete (cells not computed: 2) |" in text
    assert "| definition spread | 0, incomplete (cells not computed: 2) |" in text
    assert "- a21oi: the device sweeps were not run." in text
    assert "No pin crosses this limit." not in text.split("## Hand model error")[1]
    assert f"NOT COMPUTED {CORNER} a21oi: hand model error (the device sweeps were not run)" in problems


def test_findings_command_fails_on_a_cell_left_out(command_line, capsys):
    left = flow.Characterised("kit", kit.parse_corner(CORNER), None, {}, {}, {}, refused={LATCH: "refused: a latch"})
    code, text = command_line({"kit": left})
    assert code == 1
    assert f"LEFT OUT {CORNER} {LATCH}: refused: a latch" in capsys.readouterr().err
    assert f"- {LATCH}: refused: a latch." in text


def test_findings_command_runs_the_hand_model(command_line, outcome_set, monkeypatch):
    model = {"A1": 2.5 * FEMTO, "A2": 1.0 * FEMTO}        # A2 is 74 % below its held 3.8 fF
    monkeypatch.setattr(matching, "characterise", lambda views, *rest: {view.name: matching.MatchOutcome(view)
                                                                        for view in views})
    monkeypatch.setattr(devices, "characterise", lambda *arguments: devices.DeviceOutcome({"nfet": None}))
    monkeypatch.setattr(predict, "predict", lambda view, swept: predict.Prediction(
        view.name, {pin: value for pin, value in model.items() if pin in view.inputs}))
    code, text = command_line({"kit": kit_result(outcome_set)})
    assert code == 0
    assert "| hand model error | 1 |" in text and "| definition spread | 0 |" in text
    assert "| a21oi | A2 | settled | model 1.000 fF, measured 3.800 fF, shipped 4.000 fF" in text


def test_findings_command_names_a_predicted_pin_not_measured(command_line, outcome_set, monkeypatch, capsys):
    model = {"A": 2.0 * FEMTO, "A1": 2.5 * FEMTO, "A2": 1.0 * FEMTO}    # ebufn's A has no measured value
    monkeypatch.setattr(matching, "characterise", lambda views, *rest: {view.name: matching.MatchOutcome(view)
                                                                        for view in views})
    monkeypatch.setattr(devices, "characterise", lambda *arguments: devices.DeviceOutcome({"nfet": None}))
    monkeypatch.setattr(predict, "predict", lambda view, swept: predict.Prediction(
        view.name, {pin: value for pin, value in model.items() if pin in view.inputs}))
    code, text = command_line({"kit": kit_result(outcome_set)})
    assert code == 1
    said = capsys.readouterr().err
    assert "Traceback" not in said
    assert [line for line in said.splitlines() if "ebufn" in line] == [
        f"NOT COMPUTED {CORNER} ebufn: hand model error (the hand model gives input pin A, which was not measured)"]
    assert "| a21oi | A2 | settled | model 1.000 fF, measured 3.800 fF, shipped 4.000 fF" in text
    assert "- ebufn: the hand model gives input pin A, which was not measured." in text


def test_run_command_fails_on_findings_not_computed(outcome_set, monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("MAKELEVEL", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(flow.Run, "characterise", lambda self, library, corner_name, names: kit_result(outcome_set))
    monkeypatch.setattr(flow, "write_library", lambda folder, result, sample, settings: (folder / "kit_cells.lib", True))
    monkeypatch.setattr(flow, "bench_figures", lambda result: {})
    monkeypatch.setattr(report, "comparisons", lambda measured, shipped: [])
    monkeypatch.setattr(report, "png_histograms", lambda *arguments: [])
    monkeypatch.setattr(report, "markdown", lambda *arguments: "# Pin capacitance\n")
    code = cli.main(["run", "--library", "kit", "--build", str(tmp_path / "build"), "--reports", str(tmp_path / "reports")])
    said = capsys.readouterr().err
    assert code == 1
    assert f"NOT COMPUTED {CORNER} a21oi: hand model error (the device sweeps were not run)" in said
    assert "weighpins run: the findings do not cover every cell, as listed above" in said
    assert (tmp_path / "build" / "scoped" / "kit" / "reports" / f"findings_{CORNER}.md").is_file()


def test_sample_gap_of_delay_matching_is_no_problem(outcome_set, tmp_path, capsys):
    result = kit_result(outcome_set, matching_note=flow.SAMPLE_MATCHING, devices=devices.DeviceOutcome({"nfet": None}),
                        predictions={name: predict.Prediction(name) for name in ("a21oi", "ebufn")})
    arguments, run = SimpleNamespace(miller_share=MILLER), SimpleNamespace(reports=tmp_path, commit="abc1234")
    assert flow.write_findings([result], arguments, run, "weighpins run --sample") == []
    text = (tmp_path / f"findings_{CORNER}.md").read_text()
    assert "| definition spread | 0, incomplete (cells not computed: 2) |" in text
    assert f"- a21oi: {flow.SAMPLE_MATCHING}." in text
    assert f"note: {CORNER} definition spread not computed for 2 cells, as {flow.SAMPLE_MATCHING}" in capsys.readouterr().err


@pytest.mark.parametrize("sample", [False, True])
def test_sample_makes_no_delay_matching_runs(outcome_set, monkeypatch, tmp_path, sample):
    made = []
    monkeypatch.setattr(matching, "characterise", lambda views, *rest: made.append(views) or {})
    monkeypatch.setattr(devices, "characterise", lambda *arguments: devices.DeviceOutcome({}, failure="not swept"))
    monkeypatch.setattr(flow.Run, "attach_models", lambda self, kit, corner: None)
    run = SimpleNamespace(args=SimpleNamespace(sample=sample, kit=kit.KIT, cells="cells"), swept={},
                          pool=None, attach_models=lambda kit, corner: None)
    result = kit_result(outcome_set)
    flow.Run.hand_model(run, result, [outcome.cell for outcome in result.written().values()])
    assert len(made) == (0 if sample else 1)
    assert result.matching_note == (flow.SAMPLE_MATCHING if sample else "")
    missing = findings.unmeasured(result)
    spread = [why for kind, name, why in missing if kind == "definition spread"]
    assert spread and all(why == (flow.SAMPLE_MATCHING if sample else "the delay-matching runs were not made")
                          for why in spread)


# ----------------------------------------------------------------------------
# Spread of the definitions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("half, expected", [(1.1e-15, None), (1.1001e-15, "definition spread")])
def test_spread_just_past_the_limit(half, expected):
    for values in ({"slew": 1.0e-15, "half": half}, {"half": half, "slew": 1.0e-15}):
        found = findings.spread("c", "A", "rise", values)
        assert (found.kind if found else None) == expected


def test_spread_of_a_single_definition_is_none():
    assert findings.spread("c", "A", "fall", {"slew": 1e-15}) is None


def test_spread_needs_positive_values():
    with pytest.raises(ValueError, match="c A: every rise capacitance must be positive"):
        findings.spread("c", "A", "rise", {"slew": 1e-15, "half": 0.0})


# ----------------------------------------------------------------------------
# Hand model against measurement and kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model, expected", [(1.25e-15, None), (1.2501e-15, "hand model error"), (0.7501e-15, None),
                                             (0.7499e-15, "hand model error")])
def test_model_error_just_past_the_limit(model, expected):
    found = findings.model_error("c", "A", model, 1e-15)
    assert (found.kind if found else None) == expected


def test_model_error_takes_the_worse_of_measured_and_shipped():
    # 10 % from the measurement, 30 % from the shipped value
    found = findings.model_error("c", "A", 1.1e-15, 1e-15, shipped_value=1.1e-15 / 1.3)
    assert found is not None and "from the shipped value" in found.text
    assert findings.model_error("c", "A", 1.1e-15, 1e-15, shipped_value=1.0e-15) is None


def test_model_error_takes_the_worse_when_the_measurement_is_further():
    # 50 % from the measurement, 3.4 % from the shipped value
    found = findings.model_error("c", "A", 1.5e-15, 1.0e-15, shipped_value=1.45e-15)
    assert found.value == near(0.5)
    assert "the model is 50.0 % from the measured value" in found.text


def test_model_error_needs_positive_values():
    with pytest.raises(ValueError, match="c A: the model"):
        findings.model_error("c", "A", 0.0, 1e-15)


@pytest.mark.parametrize("share, found", [(0.25, False), (0.2501, True), (-0.25, False), (-0.2501, True)])
def test_part_error_just_past_the_limit(share, found):
    errors = [("wp_inv_1", "Y", "rise", "R_eq", 1000 * (1 + share), 1000.0, share)]
    assert bool(findings.part_errors(errors)) == found


def test_part_error_names_output_and_unit():
    (item,) = findings.part_errors([("wp_inv_1", "Y", "fall", "intrinsic load", 0.93e-15, 2.445e-15, 0.93 / 2.445 - 1)])
    assert (item.cell, item.pin, item.edge) == ("wp_inv_1", "Y", "fall")
    assert "intrinsic load: model 0.930 fF, measured 2.445 fF, -62.0 %" in item.text
