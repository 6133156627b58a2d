import math

import numpy as np
import pytest

from cedcap import measure, model, model_bench

LSB = 23.4e-9

# A multiplier with every non-ideality pushed out of the way: k = 480 uS x 200 kohm = 96,
# so Ceq = 5 pF x 97 + 20 pF / (1 + (w R_d C_d)^2) = 504.9968 pF at 100 kHz.
IDEAL = dict(
    c_core=5e-12, c_feedback=1e-21, c_damp=20e-12, r_damp=1e3, c_ct=0.0, c_x=0.0, c_port=0.0, c_out=0.0,
    r_main=200e3, gm2=480e-6, avf=0.98, ota2_pole_hz=1e15, ota2_zero_hz=1e15, g_out=0.0,
    ota1_gain=1e9, ota1_gbw_hz=1e15, r_core_switch=1e-3, r_out_switch=1e-3, g_port=0.0,
)


def parameters(**changes):
    return model.Parameters(**{**IDEAL, **changes})


# capacitance

def test_ideal_multiplier_gives_hand_computed_ceq():
    assert model.ceq(parameters()) * 1e12 == pytest.approx(504.9968, abs=0.01)
    assert model.ceq_low_frequency(parameters()) * 1e12 == pytest.approx(505.0, abs=1e-6)


def test_doubled_gm2_is_not_500_pf():
    assert model.ceq(parameters(gm2=960e-6)) * 1e12 == pytest.approx(5 * 193 + 20, abs=0.05)


def test_halved_core_is_not_500_pf():
    assert model.ceq(parameters(c_core=2.5e-12)) * 1e12 == pytest.approx(2.5 * 97 + 20, abs=0.05)


def test_parasitics_add_to_ceq():
    found = model.ceq(parameters(c_ct=0.2e-12, c_port=0.5e-12, c_out=0.3e-12)) * 1e12
    assert found == pytest.approx(504.9968 + 1.0, abs=0.02)


def test_k_from_followers():
    assert model.k_from_followers(0.98, 200e3, 4e3) == pytest.approx(98.0)


@pytest.mark.parametrize("name", ["gm2", "c_core", "r_main", "ota1_gain"])
def test_flipped_sign_is_refused(name):
    with pytest.raises(model.ModelError, match=name):
        parameters(**{name: -IDEAL[name]})


def test_missing_value_is_refused():
    with pytest.raises(model.ModelError, match="c_damp"):
        parameters(c_damp=float("nan"))


# phase

def test_feedback_pole_lag_gives_hand_computed_phase():
    # R Cf = 50 ns, so w tau = 0.0628 at 200 kHz and Y = jwC (1 + 96 / (1 + j 0.0628))
    found = model.phase_deg(parameters(c_feedback=0.25e-12, c_damp=1e-21), 200e3)
    assert found == pytest.approx(86.4418, abs=0.002)
    assert model.feedback_lag_deg(parameters(c_feedback=0.25e-12), 200e3) == pytest.approx(3.5953, abs=0.001)


def test_right_half_plane_zero_lags_and_left_half_plane_zero_leads():
    rhp = model.phase_deg(parameters(ota2_pole_hz=1e9, ota2_zero_hz=20e6, c_damp=1e-21), 200e3)
    lhp = model.phase_deg(parameters(ota2_pole_hz=1e9, ota2_zero_hz=-20e6, c_damp=1e-21), 200e3)
    # 96/97 of the current lags by atan(0.01) + atan(0.0002) = 0.5844 deg, so Y by 0.5784 deg
    assert rhp == pytest.approx(90 - 0.5784, abs=0.002)
    assert lhp > 90


def test_phase_band_picks_the_worst_at_either_end():
    low_end = model.phase_band_deg(parameters(g_port=1e-6, c_damp=1e-21))
    high_end = model.phase_band_deg(parameters(c_feedback=0.25e-12, c_damp=1e-21))
    # 1 uS against 485 pF at 20 kHz, and the feedback lag at 200 kHz
    assert low_end[0] == pytest.approx(90 - math.degrees(math.atan(1e-6 / (2 * math.pi * 20e3 * 485e-12))), abs=0.01)
    assert high_end[0] == pytest.approx(86.4418, abs=0.002)
    assert low_end[1] > low_end[0] and high_end[1] > high_end[0]


def test_port_conductance_adds_up():
    assert model.conductance(parameters(g_port=0.3e-6, g_out=0.2e-6)) * 1e6 == pytest.approx(0.5, abs=0.001)


def test_finite_ota1_gain_raises_ceq_a_little():
    slow = model.ceq(parameters(ota1_gain=1000, ota1_gbw_hz=40e6))
    assert 0 < slow / model.ceq(parameters()) - 1 < 0.005


# OTA2 pole and zero

@pytest.mark.parametrize("pole, zero", [(200e6, 150e6), (60e6, -150e6), (160e6, 190e6)])
def test_pole_zero_fit_recovers_a_known_response(pole, zero):
    s = 2j * math.pi * 20e6
    found = model.pole_zero_fit(20e6, (1 - s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole)))
    assert found == pytest.approx((pole, zero), rel=1e-6)


def test_pole_zero_fit_refuses_a_lead():
    with pytest.raises(model.ModelError):
        model.pole_zero_fit(20e6, complex(0.99, 0.05))


# offsets and trim

def test_offset_before_trim():
    assert model.offset_before_trim(200e-9, 92, 0.1e-9) == pytest.approx(209.2e-9)
    assert model.offset_before_trim(-200e-9, 92, 0.1e-9) == pytest.approx(-190.8e-9)


@pytest.mark.parametrize("offset, code, residue", [
    (0.0, 128, 0.0), (1e-6, 85, -6.2e-9), (-1e-6, 171, 6.2e-9), (11.69e-9, 128, 11.69e-9), (11.71e-9, 127, -11.69e-9),
])
def test_sar_gives_hand_computed_code(offset, code, residue):
    found = model.sar_trim(offset, LSB)
    assert found[0] == code
    assert found[1] == pytest.approx(residue, abs=1e-13)


def test_sar_residue_is_centred_over_the_range():
    residues = [model.sar_trim(offset, LSB)[1] for offset in np.linspace(-2.9e-6, 2.9e-6, 2001)]
    assert max(residues) <= LSB / 2 + 1e-15
    assert min(residues) >= -LSB / 2 - 1e-15
    assert max(residues) > 0.45 * LSB and min(residues) < -0.45 * LSB


def test_comparator_offset_moves_the_residue():
    error = model.comparator_current(10e-3, 2.2e-12, 3.2e-6)
    assert error == pytest.approx(6.875e-9)
    residues = [model.sar_trim(offset, LSB, comparator_error=error)[1] for offset in np.linspace(-1e-6, 1e-6, 801)]
    assert min(residues) >= error - LSB / 2 and max(residues) <= error + LSB / 2 + 1e-15


def test_k_ix_survives_the_trim():
    code, after = model.offset_after_trim(0.0, LSB, 92, 0.1e-9)
    assert code == 128 and after == pytest.approx(9.2e-9)


def test_trim_bound_adds_its_terms():
    bound = model.trim_residue_bound(LSB, 0.3, -10e-3, 2.2e-12, 3.2e-6, 92, -0.05e-9)
    assert bound == pytest.approx(11.7e-9 + 7.02e-9 + 6.875e-9 + 4.6e-9)


def test_sar_refuses_a_negative_lsb():
    with pytest.raises(model.ModelError):
        model.sar_trim(0.0, -LSB)


# block results

def test_values_are_read_from_a_log():
    found = model_bench.parse_values("noise\nvalue gm = 4.6e-4\nvalue ix = -1e-12\n", "ota2")
    assert found == {"gm": 4.6e-4, "ix": -1e-12}


def test_a_failed_measure_fails(cases):
    with pytest.raises(model_bench.BenchError, match="out of interval"):
        model_bench.parse_values((cases / "model_failed_meas.log").read_text(), "ota1")


def test_an_unexpanded_value_fails(cases):
    with pytest.raises(model_bench.BenchError, match="gbw_hz is not a number"):
        model_bench.parse_values((cases / "model_unexpanded.log").read_text(), "ota1")


def test_a_missing_value_fails():
    with pytest.raises(model_bench.BenchError, match="no value for gbw_hz"):
        model_bench.need({"gain_db": 63.0}, "gbw_hz", "ota1")


def test_a_missing_block_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such sweep"):
        model_bench.ota2_figures(tmp_path, {"rmain": 2e5, "ix": 0.0})


def test_a_garbled_block_sweep_fails(tmp_path, cases):
    (tmp_path / "ota2_ac.txt").write_text((cases / "garbled_model_ota2_ac.txt").read_text())
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        model_bench.ota2_figures(tmp_path, {"rmain": 2e5, "ix": 0.0})


def test_ota2_figures_from_a_written_sweep(tmp_path):
    freq = np.logspace(3, 9, 121)
    s = 2j * math.pi * freq
    gm = 463e-6 * (1 - s / (2 * math.pi * 190e6)) / (1 + s / (2 * math.pi * 160e6))
    rows = [f"{f:.9e} {g.real:.12e} {g.imag:.12e} {f:.9e} 0.98 0.0" for f, g in zip(freq, gm)]
    (tmp_path / "ota2_ac.txt").write_text("\n".join(rows) + "\n")
    found = model_bench.ota2_figures(tmp_path, {"rmain": 2e5, "ix": 1e-12})
    assert found["gm2"] == pytest.approx(463e-6, rel=1e-4)
    assert found["avf"] == pytest.approx(0.98)
    assert found["ota2_pole_hz"] == pytest.approx(160e6, rel=0.01)
    assert found["ota2_zero_hz"] == pytest.approx(190e6, rel=0.01)


def test_wire_loads_of_the_analog_level():
    loads = model_bench.wire_loads()
    assert loads["PORT"] == pytest.approx(50e-15) and loads["X"] == pytest.approx(30e-15)


def test_a_missing_wire_load_fails(cases):
    with pytest.raises(model_bench.BenchError, match="OUT"):
        model_bench.wire_loads(cases / "model_wire_loads.sp")


def test_bench_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_HEADER"):
        model_bench.ota2_deck()


# yield projection

TRIM = {"lsb": LSB, "c_sense": 2.5e-12, "release_s": 3.2e-6}


def normal_below(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def test_fit_normal():
    assert model.fit_normal([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0))


def test_fit_normal_refuses_too_few_samples():
    with pytest.raises(model.ModelError):
        model.fit_normal([1.0, 2.0])


def test_ceq_yield_follows_a_known_spread():
    # 1 uS of gm2 is 1 pF of Ceq here, so 575 pF lies 1 sigma above and 425 pF 1.143 sigma below
    found = model.project_yield(parameters(), {"gm2": (480e-6, 70e-6)}, TRIM, count=10000)
    assert found["ceq_yield"] == pytest.approx(normal_below(69.997 / 70) - normal_below(-80.003 / 70), abs=0.015)
    assert found["offset_yield"] == 1.0


@pytest.mark.parametrize("i_x", [1e-9, -1e-9])
def test_k_ix_fails_the_offset_yield_either_way(i_x):
    found = model.project_yield(parameters(), {"i_x": (i_x, 1e-15), "offset_mid": (0.0, 500e-9)}, TRIM, count=200)
    assert found["offset_yield"] == 0.0
    assert found["offset_max"] == pytest.approx(96e-9 + LSB / 2, abs=1e-9)


def test_projection_refuses_an_unknown_figure():
    with pytest.raises(model.ModelError, match="gm3"):
        model.project_yield(parameters(), {"gm3": (1.0, 0.1)}, TRIM)


def test_projection_without_runs_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no model figures"):
        model_bench.project(tmp_path, [tmp_path / "one", tmp_path / "two", tmp_path / "three"])


def test_projection_of_a_garbled_run_fails(tmp_path, cases):
    (tmp_path / "model.json").write_text((cases / "garbled_model.json").read_text())
    with pytest.raises(model_bench.BenchError, match="model.json"):
        model_bench.project(tmp_path, [tmp_path] * 3)


# yield projection inside the model bench

def test_sample_header_draws_mismatch_with_its_own_seed(cases):
    found = model_bench.sample_header((cases / "model_header_slow.spice").read_text(), 17).splitlines()
    assert found[1].endswith("cornerMOSlv.lib mos_ss_mismatch")
    assert found[3].endswith("cornerRES.lib res_wcs_mismatch")
    assert found[4].endswith("cornerCAP.lib cap_wcs_mismatch")
    assert found[6].endswith("cornerDIO.lib dio_ss")
    assert found[8] == ".option seed=17 reltol=1e-4 method=gear"
    assert found[9:] == [".temp -40", ".param vdd=1.08"]
    assert not model_bench.is_sample((cases / "model_header_slow.spice").read_text())
    assert model_bench.is_sample("\n".join(found))


def test_a_sample_header_is_not_drawn_again(cases):
    sample = model_bench.sample_header((cases / "model_header_slow.spice").read_text(), 3)
    with pytest.raises(model_bench.BenchError, match="already draws mismatch"):
        model_bench.sample_header(sample, 4)


def test_a_header_without_mos_corner_fails():
    with pytest.raises(model_bench.BenchError, match="no MOS corner"):
        model_bench.sample_header(".option seed=1\n.temp 27\n.param vdd=1.2\n", 2)


def test_a_header_without_seed_gets_one():
    found = model_bench.sample_header(".lib models.lib mos_tt\n.temp 27\n", 5)
    assert found.splitlines() == [".lib models.lib mos_tt_mismatch", ".temp 27", ".option seed=5"]


def k_samples(gm2s, r_main=200e3):
    return [{"gm2": gm2, "r_main": r_main, "c_core": 5e-12, "c_damp": 20e-12} for gm2 in gm2s]


def test_yield_of_a_known_spread():
    # 1 uS of gm2 is 1 pF here; a 35 uS sigma puts 575 pF 2 sigma above and 425 pF 2.286 sigma below,
    # so 2.28% + 1.11% of the draws fall outside
    found = model_bench.yield_figures(parameters(), TRIM, k_samples([445e-6, 480e-6, 515e-6]))
    assert found["k_sigma_pct"] == pytest.approx(100 * 35 / 480)
    assert found["yield_pct"] == pytest.approx(100 * (normal_below(69.997 / 35) - normal_below(-80.003 / 35)), abs=0.6)


def test_k_is_drawn_over_the_nominal_r():
    # gm2 and R move against each other, so k and the capacitance stay put
    samples = [{"gm2": 480e-6 * 200e3 / r_main, "r_main": r_main, "c_core": 5e-12, "c_damp": 20e-12}
               for r_main in (190e3, 200e3, 210e3)]
    found = model_bench.yield_figures(parameters(), TRIM, samples)
    assert found["k_sigma_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["yield_pct"] == 100.0


def test_core_spread_alone_moves_the_yield():
    samples = [{"gm2": 480e-6, "r_main": 200e3, "c_core": c_core, "c_damp": 20e-12}
               for c_core in (4.3e-12, 5.0e-12, 5.7e-12)]
    # 0.7 pF of C is 67.9 pF of Ceq, so the limits lie 1.03 and 1.18 sigma away
    found = model_bench.yield_figures(parameters(), TRIM, samples)
    assert found["yield_pct"] == pytest.approx(100 * (normal_below(69.997 / 67.9) - normal_below(-80.003 / 67.9)), abs=1.5)


def test_yield_with_too_few_samples_fails():
    with pytest.raises(model.ModelError, match="too few"):
        model_bench.yield_figures(parameters(), TRIM, k_samples([470e-6, 490e-6]))

