# ======================================================================
# test_hand.py   hand figures against written bench logs
# ======================================================================

import pytest

from spinel.checks import hand

KIT = {"camimc": 2.0e-15, "cpmimc": 0.19e-15, "m3_dw": -0.025, "tol_m3": 0.0}
# four 15.625 um squares: 1953.125 fF of area and 47.5 fF of perimeter
HAND_FF = 2000.625


def _run(tmp_path, reference=HAND_FF, measured=2021.14, nfet=40.053, pfet=40.099, drop=()):
    logs = {
        "mim": {"pump_out_ref_ff": reference, "pump_out_ff": measured},
        "mirror": {"nfet_out_ua": nfet, "pfet_out_ua": pfet},
    }
    for bench, figures in logs.items():
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        text = "Circuit: * run at tt\nTotal analysis time (seconds) = 0.1\n"
        text += "".join(f"{name:20s}=  {value}\n" for name, value in figures.items() if name not in drop)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_kit_parameters_at_tt():
    kit = hand.typical_mim()
    assert kit == pytest.approx(KIT)


def test_area_and_perimeter_apart():
    area, perimeter = hand.mim_by_hand(4, 15.65, KIT)
    assert area == pytest.approx(1953.125)
    assert perimeter == pytest.approx(47.5)


def test_bench_figures_pass(tmp_path):
    lines, passed = hand.compare(_run(tmp_path), KIT)
    assert passed, lines
    assert lines[0] == "pump OUT, hand calculation: 1953.1 fF of area and 47.50 fF of perimeter, 2000.6 fF"


@pytest.mark.parametrize("figures,passes", [
    ({"reference": HAND_FF * 1.00099}, True),
    ({"reference": HAND_FF * 1.00101}, False),
    ({"reference": HAND_FF * 0.99901}, True),
    ({"reference": HAND_FF * 0.99899}, False),
    # a reference without its perimeter term
    ({"reference": 1953.125}, False),
    ({"measured": HAND_FF * 1.0199}, True),
    ({"measured": HAND_FF * 1.0201}, False),
    ({"measured": HAND_FF * 0.9801}, True),
    ({"measured": HAND_FF * 0.9799}, False),
    ({"measured": HAND_FF / 2}, False),
    ({"nfet": 40.399}, True),
    ({"nfet": 40.401}, False),
    ({"pfet": 39.601}, True),
    ({"pfet": 39.599}, False),
    # a swapped ratio and half of it
    ({"nfet": 2.5}, False),
    ({"pfet": 20.0}, False),
], ids=str)
def test_limits_in_both_senses(tmp_path, figures, passes):
    lines, passed = hand.compare(_run(tmp_path, **figures), KIT)
    assert passed == passes, lines


@pytest.mark.parametrize("drop", ["pump_out_ff", "pump_out_ref_ff", "nfet_out_ua", "pfet_out_ua"])
def test_missing_figure_fails(tmp_path, drop):
    with pytest.raises(hand.HandError, match=f"no figure {drop}"):
        hand.compare(_run(tmp_path, drop=(drop,)), KIT)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(hand.HandError, match="not a number"):
        hand.compare(_run(tmp_path, measured="failed"), KIT)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(hand.HandError, match="no such run log"):
        hand.compare(tmp_path, KIT)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(hand.HandError, match="no such kit file"):
        hand.typical_mim(tmp_path)


def test_kit_file_without_the_parameter_fails(tmp_path):
    path = tmp_path / "cap.spice"
    path.write_text(".param\n+ cpmimc = 0.19e-15\n")
    with pytest.raises(hand.HandError, match="no parameter camimc"):
        hand.kit_parameter(path, "camimc")


def test_command_exit_codes(tmp_path, capsys):
    assert hand.main([str(_run(tmp_path / "good"))]) == 0
    assert hand.main([str(_run(tmp_path / "bad", nfet=45.0))]) == 1
    assert hand.main([str(tmp_path / "absent")]) == 2
    assert "hand: error:" in capsys.readouterr().out
