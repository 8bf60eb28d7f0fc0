import json
import math
import re
import shutil
from pathlib import Path

import pytest

from model import loop

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_tt.json"


def typical():
    # The case predates the separate plate coupling, so it gets the extracted tt figure here.
    parameters = json.loads(TYPICAL.read_text())
    parameters.setdefault("c_f_plate", 1.57708e-15)
    parameters.setdefault("c_f_plate_source", "extracted")
    return parameters


def write_typical(path):
    path.write_text(json.dumps(typical()))


# RIPPLE AND DUTY CYCLE

def test_vc_ripple_hand_case():
    # 0.5 pF at 1.0 V onto 12 pF steps vc by 41.67 mV each dump
    assert loop.vc_ripple(0.5e-12, 1.0, 12e-12) == pytest.approx(0.041667, rel=1e-4)


def test_ripple_period_and_duty_hand_case():
    # tau = 12 pF / (18 MHz/V * 0.5 pF * 1.0 V) = 1.3333 us, so p_a = 750 kHz and G = 0.375 at 2 MHz
    tau = loop.loop_time_constant(12e-12, -18e6, 0.5e-12, 1.0)
    assert tau == pytest.approx(1.33333e-6, rel=1e-4)
    ripple = loop.vc_ripple(0.5e-12, 1.0, 12e-12)
    assert loop.period_ripple(-18e6, ripple, 2e6) == pytest.approx(0.375, rel=1e-4)
    assert loop.duty_cycle_error(tau, 2e6) == pytest.approx(0.046875, rel=1e-4)
    assert loop.duty_cycle_error(tau, 10e6) == pytest.approx(0.009375, rel=1e-4)


# LOCKED FREQUENCY

def test_ideal_law():
    # 0.6 V over 200 kOhm and 0.5 pF at 1.0 V is exactly 6 MHz
    assert loop.locked_frequency(0.6, 0, 0, 200e3, 0.5e-12, 1.0, 0) == pytest.approx(6e6, rel=1e-12)


def test_summing_error_sign():
    # +1 mV at the summing node: f = 0.599/(200k (0.5p 1.001)) = 5.98402 MHz
    f = loop.locked_frequency(0.6, 1e-3, 0, 200e3, 0.5e-12, 1.0, 0)
    assert f == pytest.approx(5.984016e6, rel=1e-6)
    # and -1 mV moves it up by about the same, Vs (1/Vctrl + 1/Vref)
    f_low = loop.locked_frequency(0.6, -1e-3, 0, 200e3, 0.5e-12, 1.0, 0)
    assert f_low / 6e6 - 1 == pytest.approx(1e-3 * (1 / 0.6 + 1), rel=2e-3)


def test_summing_error_terms():
    assert loop.summing_error(0.1e-3, 0.9, -1e4) == pytest.approx(0.1e-3 - 0.09e-3, rel=1e-9)


def test_gbw_term_hand_case():
    # 1.0 V / (200 kOhm 12 pF 2 pi 40 MHz) = 1.6579 mV, 0.17 % of Vref
    assert loop.gbw_error(1.0, 200e3, 12e-12, 40e6) == pytest.approx(1.65786e-3, rel=1e-4)


def test_injected_charge_lowers_frequency():
    # 1.5 fC on 0.5 pC per cycle is 0.3 % more charge, so 0.2991 % less frequency
    f = loop.locked_frequency(1.0, 0, 0, 200e3, 0.5e-12, 1.0, 1.5e-15)
    assert f / 10e6 - 1 == pytest.approx(1 / 1.003 - 1, rel=1e-6)
    assert loop.injected_charge(0.5015e-12, 0.5e-12, 1.0, 0, 0) == pytest.approx(1.5e-15, rel=1e-6)


def test_vc_on_falling_tuning_curve():
    curve = {"vc": [0.0, 0.5, 1.0, 1.5], "f_hz": [12e6, 12e6, 4e6, 0.0]}
    assert loop.vc_at(8e6, curve) == pytest.approx(0.75)
    assert loop.tuning_gain(8e6, curve) == pytest.approx(-16e6)
    with pytest.raises(loop.ParameterError):
        loop.vc_at(13e6, curve)


def test_predict_typical_case():
    parameters = typical()
    prediction = loop.predict(parameters, 0.6)
    ideal = 0.6 / (parameters["r_ohm"] * parameters["c_f"] * parameters["vref"])
    assert prediction["ideal_hz"] == pytest.approx(ideal, rel=1e-12)
    # First-order sum of the terms: injection raises f by Q_inj/(C_F Vref), the plate coupling,
    # the source resistance, the offset and the GBW term lower it. A swapped sign or a factor
    # of 2 on any term of 0.05 % or more moves the sum by more than the 0.01 % allowed.
    vos = parameters["vos"]
    ve = loop.gbw_error(0.6, parameters["r_ohm"], parameters["c_int"], parameters["gbw_hz"])
    first_order = 100 * (-parameters["q_inj"] / (parameters["c_f"] * parameters["vref"])
                         - parameters["c_f_plate"] / parameters["c_f"]
                         - parameters["r_source_ohm"] / parameters["r_ohm"]
                         - vos * (1 / 0.6 + 1 / parameters["vref"])
                         - ve / parameters["vref"])
    assert (prediction["f_hz"] / ideal - 1) * 100 == pytest.approx(first_order, abs=0.01)
    c_f = parameters["c_f"] + parameters["c_f_plate"]
    assert prediction["vc_ripple_v"] == pytest.approx(
        c_f * parameters["vref"] / parameters["c_int"], rel=1e-9)


def test_plate_coupling_joins_the_replica():
    # 1.5 fF on 0.5 pF lowers f by 0.2991 %, as the same charge would as Q_inj
    parameters = typical()
    parameters.update(c_f=0.5e-12, c_f_plate=0.0, q_inj=0.0, vos=0.0, a0=-1e9, gbw_hz=1e9,
                      r_source_ohm=0.0)
    bare = loop.predict(parameters, 1.0, r_ohm=200e3)["f_hz"]
    parameters["c_f_plate"] = 1.5e-15
    coupled = loop.predict(parameters, 1.0, r_ohm=200e3)["f_hz"]
    assert coupled / bare - 1 == pytest.approx(1 / 1.003 - 1, rel=1e-3)


# PARAMETER FILES

def test_reads_its_own_file(tmp_path):
    path = loop.parameter_path(tmp_path, "tt")
    loop.write_parameters(path, typical())
    assert loop.read_parameters(path, "tt")["corner"] == "tt"


def test_missing_corner_file_rejected(tmp_path):
    shutil.copy(TYPICAL, loop.parameter_path(tmp_path, "tt"))
    with pytest.raises(loop.ParameterError, match="missing parameter file .*model_slow.json"):
        loop.read_parameters(loop.parameter_path(tmp_path, "slow"), "slow")


def test_wrong_corner_rejected(tmp_path):
    path = loop.parameter_path(tmp_path, "fast")
    write_typical(path)
    with pytest.raises(loop.ParameterError, match="holds corner tt, not fast"):
        loop.read_parameters(path, "fast")


@pytest.mark.parametrize("text", [
    "",
    "{\"corner\": \"tt\",",
    "[1, 2, 3]",
])
def test_garbled_file_rejected(tmp_path, text):
    path = tmp_path / "model_tt.json"
    path.write_text(text)
    with pytest.raises(loop.ParameterError):
        loop.read_parameters(path, "tt")


@pytest.mark.parametrize("key, value", [
    ("r_ohm", None),
    ("c_f", "0.5p"),
    ("a0", 0),
    ("vos", math.nan),
    ("c_int", 12),
    ("source", "guessed"),
    ("tuning", {"vc": [0.5, 0.3], "f_hz": [1e6, 2e6]}),
    ("q_inj", -62.5e-15),
    ("c_f_plate", None),
    ("c_f_plate", -1e-15),
    ("c_f_plate_source", "guessed"),
])
def test_bad_value_rejected(tmp_path, key, value):
    parameters = typical()
    if value is None:
        del parameters[key]
    else:
        parameters[key] = value
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(loop.ParameterError):
        loop.read_parameters(path, "tt")


def test_schematic_fvc_has_no_plate_coupling():
    parameters = typical()
    parameters["c_f_plate_source"] = "schematic"
    with pytest.raises(loop.ParameterError, match="no plate coupling"):
        loop.check_parameters(parameters)
    parameters["c_f_plate"] = 0.0
    loop.check_parameters(parameters)


def test_injection_bound_in_both_directions(tmp_path):
    # Q_inj comes from a run with no packet, so more than 2 % of C_F Vref is a broken switch
    parameters = typical()
    packet = (parameters["c_f"] + parameters["c_f_plate"]) * parameters["vref"]
    for q_inj in (0.019 * packet, -0.019 * packet):
        parameters["q_inj"] = q_inj
        loop.check_parameters(parameters)
    for q_inj in (0.021 * packet, -0.021 * packet):
        parameters["q_inj"] = q_inj
        with pytest.raises(loop.ParameterError, match="q_inj"):
            loop.check_parameters(parameters)


# BENCH

def test_bench_reads_figures_and_rejects_missing():
    from model import bench
    log = "vos_mv = -1.25e-01\na0 = -1.0e5\ngbw_mhz = nan\nq = 1\n"
    assert bench.figures(log, ("vos_mv", "a0"), "opamp") == {"vos_mv": -0.125, "a0": -1e5}
    with pytest.raises(bench.BenchError, match="no figure gbw_mhz"):
        bench.figures(log, ("vos_mv", "gbw_mhz"), "opamp")
    with pytest.raises(bench.BenchError, match="no figure c_f"):
        bench.figures(log, ("c_f",), "fvc")


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    from model import bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not set: SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_finds_kit_cells_in_included_files(tmp_path):
    from model import bench
    load = tmp_path / "load.inc"
    load.write_text("Xroot a 0 0 vdd vdd b sky130_fd_sc_hd__clkbuf_8\n")
    deck = f"title\n.include {load}\nXen a 0 0 v v run sky130_fd_sc_hd__buf_2\n"
    assert bench.kit_names([deck]) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_8"]


def test_core_control_at_top_locked_frequency():
    from model import bench
    # 200 kOhm and 0.5 pF lock at 10 MHz for 1.0 V, halfway down the 12 to 8 MHz segment
    rows = [{"temp_c": t, "r_ohm": 200e3, "c_f": 0.5e-12, "c_int": 12e-12} for t in (0.0, 85.0)]
    curve = {"vc": [0.2, 0.6, 1.0], "f_hz": [12e6, 8e6, 4e6]}
    assert bench.core_control(curve, rows, 27.0) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(bench.BenchError, match="SIGNOFF_TEMP"):
        bench.core_control(curve, rows, math.nan)


PLATES = """\
* opamp, extracted by Magic
.subckt opamp vdd vss sum vc
Cw1 plate_a plate_b 5f
.ends
* fvc, extracted by Magic
.subckt fvc vdd vss vref sum vc
X9 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
Cw3 plate_a vref 1.64e-15
Cw54 plate_a plate_b 1.25e-15
Cw70 plate_b
+ plate_a 0.25f
C1 plate_b vss 2e-15
.ends
"""


def test_plate_coupling_sums_the_fvc_plates(tmp_path):
    from model import bench
    total, count = bench.plate_coupling(PLATES)
    assert total == pytest.approx(1.5e-15, rel=1e-12)
    assert count == 2
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PLATES)
    assert bench.fvc_plate_coupling(netlist) == (pytest.approx(1.5e-15, rel=1e-12), "extracted")


def test_plate_coupling_of_schematic_fvc_is_zero(tmp_path):
    from model import bench
    schematic = ".subckt fvc vdd vss vref sum vc\nXCF1 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 " \
                "w=5.44 l=5.44\nCstray plate_a vss 1f\n.ends\n"
    assert bench.plate_coupling(schematic) == (0.0, 0)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic)
    assert bench.fvc_plate_coupling(netlist) == (0.0, "schematic")
    netlist.write_text(".subckt opamp a b\n.ends\n")
    with pytest.raises(bench.BenchError, match="no .subckt fvc"):
        bench.fvc_plate_coupling(netlist)


def test_charge_deck_takes_the_core_control():
    from model import bench
    title, body = bench.split_deck(bench.DECKS / "fvc_charge.sp")
    assert sum(line.startswith(".param fclk=") and " vc_core=" in line
               for line in body.splitlines()) == 1


def test_charge_deck_has_no_packet():
    from model import bench
    _, body = bench.split_deck(bench.DECKS / "fvc_charge.sp")
    assert re.search(r"^Vref_s vref_s 0 0$", body, re.MULTILINE)
    assert re.search(r"^Vctrl_s vctrl_s 0 0$", body, re.MULTILINE)
