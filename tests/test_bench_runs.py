# ======================================================================
# test_bench_runs.py   transient benches that stop short print nothing
# ======================================================================

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import decks
from spinel import spice
from spinel.blocks.charge_pump import netlist, sizing

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*{spice.NUMBER}", re.MULTILINE)
# the pulse trim's measures, printed before the pumping run starts
TRIM = {"up_width", "dn_width"}
AT_09 = ".param vout=0.9\n"
SLOPE_KIT = ".param camimc=2e-15 cpmimc=0.19e-15 m3_dw=-0.025e-6 tol_m3=0\n"

# bench: the stand-in, its parameters, a figure it prints, its analysis line
# and that line cut short of the first window
RUNS = {
    "dc":          (decks.stand_in(50, 50), "", "mismatch_pct",
                    ".tran 0.2u 41u 0 20n", ".tran 0.2u 2u 0 20n"),
    "tran":        (decks.stand_in(50, 50), AT_09, "timing_error_ps",
                    "tran 1p 192.2n 0 2p", "tran 1p 170n 0 2p"),
    "tran_ideal":  (decks.stand_in(50, 50), AT_09, "timing_error_ps",
                    "tran 1p 16.2n 0 2p", "tran 1p 8n 0 2p"),
    "skew":        (decks.stand_in(50, 50), AT_09, "skew_error_ps",
                    "tran 1p 16.2n 0 2p", "tran 1p 8n 0 2p"),
    "skew_step":   (decks.stand_in(50, 50), AT_09, "skew_step_error_ps",
                    "tran 1p 16.2n 0 2p", "tran 1p 8n 0 2p"),
    "gates":       (decks.gates_stand_in(0.1, 0.1, 1.7, 1.7), AT_09, "p_cross_v",
                    "tran 1p 16.2n 0 2p", "tran 1p 14n 0 2p"),
    "buffer":      (decks.stand_in(50, 50), "", "tracking_mv",
                    ".tran 0.5u 784u 0 0.5u", ".tran 0.5u 5u 0 0.5u"),
    "buffer_step": (decks.stand_in(50, 50), AT_09, "buffer_ringing_mv",
                    ".tran 1n 500n", ".tran 1n 20n"),
    "slope":       (decks.stand_in(50, 50), SLOPE_KIT, "slope_error_pct",
                    ".tran 1n 2u 0 2n", ".tran 1n 0.5u 0 2n"),
}


def _output(folder, bench, block, params, edits=()):
    """Everything a stand-in run printed, and whether ngspice reported a failure."""
    deck = decks.stand_in_deck(bench, block, params, edits)
    try:
        return spice.run(deck, folder, bench), False
    except spice.SpiceError:
        return (Path(folder) / f"{bench}.out").read_text(), True


@pytest.mark.parametrize("bench", RUNS)
def test_whole_run_prints_its_figure(tmp_path, bench):
    block, params, figure, _, _ = RUNS[bench]
    output, failed = _output(tmp_path, bench, block, params)
    assert not failed
    spice.values(output, [figure])


@pytest.mark.parametrize("bench", RUNS)
def test_run_cut_before_its_first_window_prints_no_figure(tmp_path, bench):
    block, params, _, whole, cut = RUNS[bench]
    output, failed = _output(tmp_path, bench, block, params, [(whole, cut)])
    assert failed
    assert f"{bench} ended at" in output
    assert set(FIGURE.findall(output)) <= TRIM


@pytest.mark.parametrize("bench, start_ns", [("tran", 170), ("tran_ideal", 12)])
def test_tran_stopped_by_too_small_a_time_step_prints_no_figure(tmp_path, bench, start_ns):
    # a node that runs away inside the measured window stops the run with
    # "timestep too small" and no error status
    block = decks.stand_in(50, 50).replace("Rref IREF VSS 100k\n", f"""Rref IREF VSS 100k
Brun VSS RUN i = {{time > {start_ns}e-9 ? 1e-3*exp(v(run)*20) : 0}}
Crun RUN VSS 1p
Rrun RUN VSS 1meg
""")
    output, failed = _output(tmp_path, bench, block, AT_09)
    assert re.search("timestep too small", output, re.IGNORECASE)
    assert failed
    assert f"{bench} ended at" in output
    assert set(FIGURE.findall(output)) <= TRIM


def test_gates_without_a_time_point_prints_no_figure(tmp_path):
    # a node with no operating point at all: the run saves no time point
    block = decks.gates_stand_in(0.1, 0.1, 1.7, 1.7).replace("Rref IREF VSS 100k\n", """Rref IREF VSS 100k
Brun VSS RUN i = {1e-3*exp(v(run)*20)}
Crun RUN VSS 1p
Rrun RUN VSS 1meg
""")
    output, failed = _output(tmp_path, "gates", block, AT_09)
    assert failed
    assert "gates ended at" in output
    assert set(FIGURE.findall(output)) <= TRIM


def test_every_transient_bench_is_checked():
    # every bench with a transient analysis has its runs above; the start-up
    # benches carry their own guard, tested in test_startup.py
    transient = {path.stem for path in (ROOT / "benches" / "charge_pump").glob("*.sp")
                 if re.search(r"^\s*\.?tran\s", path.read_text(), re.MULTILINE)}
    assert transient - {"startup", "startup_idle"} == set(RUNS)


# ----------------------------------------------------------------------
# The tran_ideal deck's own time step on the schematic
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def block():
    data = json.loads((ROOT / "tests" / "cases" / "charge_pump" / "device_data.json").read_text())["corners"]
    return netlist.build(sizing.size(data)).netlist()


def test_tran_step_against_a_finer_step_at_ss_cold(tmp_path, block):
    # the deck's 2 ps maximum step against 0.25 ps at ss_cold, OUT = 1.35 V
    steps = {"coarse": [], "fine": [("tran 1p 16.2n 0 2p", "tran 1p 16.2n 0 0.25p")]}

    def one(kind):
        return kind, decks.run_schematic(tmp_path / kind, "tran_ideal", block, ["timing_error_ps"], steps[kind],
                                         "ss", -40, 1.35)["timing_error_ps"]

    with ThreadPoolExecutor(2) as pool:
        found = dict(pool.map(one, steps))
    print(f"timing_error_ps at ss_cold, 1.35 V: {found['coarse']:.3f} (2 ps step), {found['fine']:.3f} (0.25 ps)")
    assert found["coarse"] == pytest.approx(found["fine"], abs=0.5)
