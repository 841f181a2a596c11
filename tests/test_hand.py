# ======================================================================
# test_hand.py   hand figures against written bench logs
# ======================================================================

import pytest

from spinel.checks import hand

KIT = {"camimc": 2.0e-15, "cpmimc": 0.19e-15, "m3_dw": -0.025, "tol_m3": 0.0}
# four 15.625 um squares: 1953.125 fF of area and 47.5 fF of perimeter
HAND_FF = 2000.625

# the arrays' netlists, 20 over 4 fingers on both sides
P_ARRAY = """.subckt cp_array_p_core VDD PBIAS PCAS X NCAS pr xs pg B
XPR pr PBIAS VDD B sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4
XPRC PBIAS PCAS pr B sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4
XPS xs PBIAS VDD B sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m={ps} mult={ps}
XPSC X PCAS xs B sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m={ps} mult={ps}
.ends
"""
N_ARRAY = """.subckt cp_array_n_core VSS IREF NCAS PBIAS Y PCAS nr nf ys ng B
XNF nf IREF VSS B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=4 mult=4
XNFC PBIAS NCAS nf B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=4 mult=4
XNS ys IREF VSS B sky130_fd_pr__nfet_01v8 w={ns_w} l=1 nf=1 m=20 mult=20
XNSC Y NCAS ys B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=20 mult=20
.ends
"""


def _run(tmp_path, reference=HAND_FF, measured=2021.14, nfet=40.053, pfet=40.099, p_ratio=5.004,
         n_ratio=5.0068, p_finger_ratio=5, n_finger_ratio=5, drop=()):
    logs = {
        "mim": {"pump_out_ref_ff": reference, "pump_out_ff": measured},
        "mirror": {"nfet_out_ua": nfet, "pfet_out_ua": pfet},
        "array": {"p_ratio": p_ratio, "p_finger_ratio": p_finger_ratio,
                  "n_ratio": n_ratio, "n_finger_ratio": n_finger_ratio},
    }
    for bench, figures in logs.items():
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        text = "Circuit: * run at tt\nTotal analysis time (seconds) = 0.1\n"
        text += "".join(f"{name:20s}=  {value}\n" for name, value in figures.items() if name not in drop)
        (folder / "run.log").write_text(text)
    return tmp_path


def _spice(tmp_path, ps=20, ns_w=4):
    folder = tmp_path / "spice"
    folder.mkdir(parents=True)
    (folder / "cp_array_p.spice").write_text(P_ARRAY.format(ps=ps))
    (folder / "cp_array_n.spice").write_text(N_ARRAY.format(ns_w=ns_w))
    return folder


def _compare(tmp_path, spice=None, **figures):
    return hand.compare(_run(tmp_path / "spec", **figures), KIT, spice or _spice(tmp_path))


def test_kit_parameters_at_tt():
    kit = hand.typical_mim()
    assert kit == pytest.approx(KIT)


def test_area_and_perimeter_apart():
    area, perimeter = hand.mim_by_hand(4, 15.65, KIT)
    assert area == pytest.approx(1953.125)
    assert perimeter == pytest.approx(47.5)


def test_bench_figures_pass(tmp_path):
    lines, passed = _compare(tmp_path)
    assert passed, lines
    assert lines[0] == "pump OUT, hand calculation: 1953.1 fF of area and 47.50 fF of perimeter, 2000.6 fF"
    assert "cp_array_p, hand calculation: PS 20 / PR 4 fingers = 5" in lines
    assert "cp_array_n, hand calculation: NS 20 / NF 4 fingers = 5" in lines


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
    ({"p_ratio": 5.0495}, True),
    ({"p_ratio": 5.0505}, False),
    ({"p_ratio": 4.9505}, True),
    ({"p_ratio": 4.9495}, False),
    ({"n_ratio": 5.0495}, True),
    ({"n_ratio": 5.0505}, False),
    ({"n_ratio": 4.9505}, True),
    ({"n_ratio": 4.9495}, False),
    # the arrays' ratios swapped, halved and doubled
    ({"p_ratio": 0.2}, False),
    ({"n_ratio": 0.2}, False),
    ({"p_ratio": 2.5}, False),
    ({"n_ratio": 10.0}, False),
    # a bench that assumes other finger counts than the netlist's
    ({"p_finger_ratio": 5.25}, False),
    ({"n_finger_ratio": 4.75}, False),
], ids=str)
def test_limits_in_both_senses(tmp_path, figures, passes):
    lines, passed = _compare(tmp_path, **figures)
    assert passed == passes, lines


def test_netlist_of_other_counts_fails(tmp_path):
    lines, passed = _compare(tmp_path, spice=_spice(tmp_path, ps=24))
    assert not passed, lines
    assert "cp_array_p, hand calculation: PS 24 / PR 4 fingers = 6" in lines


@pytest.mark.parametrize("drop", ["pump_out_ff", "pump_out_ref_ff", "nfet_out_ua", "pfet_out_ua",
                                  "p_ratio", "p_finger_ratio", "n_ratio", "n_finger_ratio"])
def test_missing_figure_fails(tmp_path, drop):
    with pytest.raises(hand.HandError, match=f"no figure {drop}"):
        _compare(tmp_path, drop=(drop,))


@pytest.mark.parametrize("figures", [{"measured": "failed"}, {"p_ratio": "failed"}, {"n_ratio": "nan("}],
                         ids=str)
def test_failed_measure_fails(tmp_path, figures):
    with pytest.raises(hand.HandError, match="not a number"):
        _compare(tmp_path, **figures)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(hand.HandError, match="no such run log"):
        hand.compare(tmp_path, KIT, _spice(tmp_path))


def test_missing_array_run_log_fails(tmp_path):
    run = _run(tmp_path / "spec")
    (run / "array" / "tt" / "run.log").unlink()
    with pytest.raises(hand.HandError, match="array/tt/run.log: no such run log"):
        hand.compare(run, KIT, _spice(tmp_path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hand.HandError, match="cp_array_p.spice: no such netlist"):
        _compare(tmp_path, spice=tmp_path / "absent")


def test_netlist_without_the_device_fails(tmp_path):
    spice = _spice(tmp_path)
    (spice / "cp_array_n.spice").write_text(N_ARRAY.format(ns_w=4).replace("XNS ", "XNT "))
    with pytest.raises(hand.HandError, match="0 devices XNS, not one"):
        _compare(tmp_path, spice=spice)


def test_devices_of_two_sizes_fail(tmp_path):
    with pytest.raises(hand.HandError, match="XNS and XNF differ in w or l"):
        _compare(tmp_path, spice=_spice(tmp_path, ns_w=2))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(hand.HandError, match="no such kit file"):
        hand.typical_mim(tmp_path)


def test_kit_file_without_the_parameter_fails(tmp_path):
    path = tmp_path / "cap.spice"
    path.write_text(".param\n+ cpmimc = 0.19e-15\n")
    with pytest.raises(hand.HandError, match="no parameter camimc"):
        hand.kit_parameter(path, "camimc")


def test_command_exit_codes(tmp_path, capsys):
    spice = str(_spice(tmp_path))
    assert hand.main([str(_run(tmp_path / "good")), "--spice", spice]) == 0
    assert hand.main([str(_run(tmp_path / "bad", nfet=45.0)), "--spice", spice]) == 1
    assert hand.main([str(tmp_path / "absent"), "--spice", spice]) == 2
    assert "hand: error:" in capsys.readouterr().out
