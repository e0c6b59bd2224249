import math
from pathlib import Path

import numpy as np
import pytest

from pudex import measure, model, model_bench, model_records
from pudex.model import ModelError

CASES = Path(__file__).parent / "cases"
TAU = 264e-9


def bridged_t(a, w, resistance=100e3, gain=2.0):
    """Section with R1 = R2 = R, C3 = tau/(A R), C2 = C3/(1 + (W/A)^2)."""
    c_3 = TAU / (a * resistance)
    return {"r_6": 2 * resistance / gain, "r_1": resistance, "r_2": resistance, "c_3": c_3,
            "c_2": c_3 / (1 + (w / a) ** 2), "c_g": 1e-30, "a0": 1e12, "gbw": 1e18}


def ideal_record():
    """Ideal amplifiers, exact pole-zero cancellation, no output filter and no noise."""
    c_f, r_f = 500e-15, 1e12
    frequency = [1.0, 1e10]
    return {
        "csa": {"c_f": c_f, "r_f": r_f, "c_t": 2e-12, "a0": 1e12, "gbw": 1e18},
        "pzc": {"c_pzc": 16 * c_f, "r_pz": r_f / 16},
        "diff": {"r_0": 28e3, "c_0": TAU / (model.A0 * 28e3), "c_g": 1e-30, "a0": 1e12, "gbw": 1e18},
        "bt1": bridged_t(model.A1, model.W1),
        "bt2": bridged_t(model.A2, model.W2),
        "filter": {"r_o": 1e-6, "c_o": 1e-12},
        "fast": {"c_d": 0.8e-12, "r_1": 28.75e3, "c_f": 0.4e-12, "r_f": 57.5e3, "c_g": 1e-30, "a0": 1e12, "gbw": 1e18},
        "noise": {"s_i": 0.0, "k_i": 0.0, "s_v": 0.0, "k_f": 0.0},
        "nonlinearity": {stage: [0.0, 0.0] for stage in model.NONLINEAR_STAGES},
        "swing": {stage: 0.5 for stage in model.NONLINEAR_STAGES},
        "noise_tables": {"frequency": frequency} | {name: [0.0, 0.0] for name in model.NOISE_TABLES},
        "supply": {"frequency": frequency} | {f"{node}_{part}": [0.0, 0.0] for node in model.SUPPLY_NODES
                                              for part in ("real", "imag")},
    }


def ideal_pulse(charge=40e-15):
    time, slow = model.slow_pulse(model.Channel(ideal_record()), charge)
    return time, slow


# pulse shape

def test_ideal_shaper_peaks_at_1_494_tau_from_one_percent():
    time, slow = ideal_pulse()
    assert measure.peaking_time(time, slow, model.PULSE_START) / TAU == pytest.approx(1.494, abs=0.002)


def test_ideal_shaper_undershoots_by_0_40_percent():
    time, slow = ideal_pulse()
    assert measure.undershoot_pct(time, slow, model.PULSE_START) == pytest.approx(0.40, abs=0.01)


def test_ideal_gain_is_q_n_over_c0_times_0_311_g1_g2():
    time, slow = ideal_pulse()
    peak = measure.pulse_peak(time, slow, model.PULSE_START)[0]
    record = ideal_record()
    diff = 40e-15 * 16 / record["diff"]["c_0"]
    assert peak == pytest.approx(0.311 * 2.0 * 2.0 * diff, rel=0.01)


def test_detector_current_carries_its_whole_charge():
    time = model.time_grid()
    assert np.sum(model.detector_current(time, 40e-15)) * model.STEP == pytest.approx(40e-15, rel=1e-9)


def test_static_nonlinearity_compresses_with_its_sign():
    record = ideal_record()
    record["nonlinearity"]["bt2"] = [0.0, -0.1]
    time, slow = model.slow_pulse(model.Channel(record), 40e-15)
    reference = ideal_pulse()[1]
    # bt2 drives SLOW_OUT through a filter with no delay here, so its peak u becomes u - 0.1 u^3
    u = np.max(reference)
    assert np.max(slow) == pytest.approx(u - 0.1 * u ** 3, rel=2e-3)


# noise

def test_white_current_noise_gives_the_hand_enc():
    # ENC^2 = (S_i / 2) F_i tau_n / q^2, with F_i = 1.58 for this shaper (PUDEX architecture,
    # Equations and budgets: Noise). For 10 MOhm at 300 K, S_i = 4 k T / R = 1.6568e-27 A^2/Hz, so
    # ENC^2 = 0.5 * 1.6568e-27 * 1.58 * 264e-9 = 3.4554e-34 C^2, ENC = 1.8589e-17 C = 116.0 e-.
    record = ideal_record()
    record["noise"]["s_i"] = 4 * 1.380649e-23 * 300 / 10e6
    channel = model.Channel(record)
    assert model.enc_electrons(channel, model.pulse_gain(channel)) == pytest.approx(116.0, rel=0.01)


def test_shaper_current_noise_index_is_1_58():
    channel = model.Channel(ideal_record())
    _, unit = model.slow_pulse(channel, 1e-15, nonlinear=False)
    assert np.sum(unit ** 2) * model.STEP / (TAU * np.max(unit) ** 2) == pytest.approx(1.58, abs=0.01)


def test_voltage_noise_grows_with_detector_capacitance():
    record = ideal_record()
    record["noise"]["s_v"] = (2e-9) ** 2
    small = model.Channel(record, detector=1e-12)
    large = model.Channel(record, detector=10e-12)
    gain_small, gain_large = model.pulse_gain(small), model.pulse_gain(large)
    ratio = model.enc_electrons(large, gain_large) / model.enc_electrons(small, gain_small)
    # white series noise scales with C_T + C_F: (10 + 0.5) / (1 + 0.5) pF
    assert ratio == pytest.approx(10.5 / 1.5, rel=0.01)


# parameter record

def test_record_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.write_record(ideal_record(), path)
    assert model.read_record(path)["bt1"]["c_3"] == pytest.approx(ideal_record()["bt1"]["c_3"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_record(tmp_path / "none.json")


def test_garbled_record_fails():
    with pytest.raises(ModelError, match="not a JSON"):
        model.read_record(CASES / "model_garbled.json")


def test_record_without_a_parameter_fails(tmp_path):
    record = ideal_record()
    del record["csa"]["r_f"]
    with pytest.raises(ModelError, match="csa.r_f"):
        model.check_record(record)


@pytest.mark.parametrize("value", [-1e-12, 0.0, float("nan"), "5e-13", None, True])
def test_record_with_a_bad_value_fails(value):
    record = ideal_record()
    record["bt2"]["c_2"] = value
    with pytest.raises(ModelError, match="bt2.c_2"):
        model.check_record(record)


def test_record_with_a_short_table_fails():
    record = ideal_record()
    record["supply"]["bt1_imag"] = [0.0]
    with pytest.raises(ModelError, match="bt1_imag"):
        model.check_record(record)


# agreement with the transistors

def pulse_file(path, time, slow, charge=40e-15):
    idet = model.detector_current(time, charge)
    keep = time < 6e-6
    columns = [time[keep], 0.3 + slow[keep], idet[keep], np.zeros(keep.sum())]
    lines = ["time slow idet por"] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_agreement_of_equal_pulses_is_zero(tmp_path):
    time, slow = ideal_pulse()
    pulse_file(tmp_path / "pulse.txt", time, slow)
    transistor = model_bench.transistor_peak(tmp_path)
    assert model.peak_error_pct(np.max(slow), transistor) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_agreement_catches_a_factor_of_two(tmp_path, factor):
    time, slow = ideal_pulse()
    pulse_file(tmp_path / "pulse.txt", time, factor * slow)
    transistor = model_bench.transistor_peak(tmp_path)
    error = model.peak_error_pct(np.max(slow), transistor)
    assert error == pytest.approx(abs(1 / factor - 1) * 100, rel=1e-3)
    assert error > 5


def test_agreement_catches_an_inverted_transistor_pulse(tmp_path):
    time, slow = ideal_pulse()
    pulse_file(tmp_path / "pulse.txt", time, -slow)
    with pytest.raises(model_bench.BenchError, match="polarity"):
        model_bench.transistor_peak(tmp_path)


def test_agreement_refuses_a_negative_model_peak():
    with pytest.raises(ModelError, match="model peak"):
        model.peak_error_pct(-0.2, 0.2)


def test_agreement_refuses_a_missing_transistor_run(tmp_path):
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.transistor_peak(tmp_path)


# block figures

def test_amplifier_fit_returns_gain_and_bandwidth():
    frequency = np.logspace(1, 9, 161)
    s = 2j * math.pi * frequency
    beta = 0.25 * np.ones_like(s)
    gain = model.amplifier(s, 3000.0, 2 * math.pi * 100e6)
    fitted = model_bench.fit_amplifier(frequency, gain * beta, beta)
    assert fitted["a0"] == pytest.approx(3000, rel=0.01)
    assert fitted["gbw"] == pytest.approx(2 * math.pi * 100e6, rel=0.01)


def test_normalised_cubic_of_a_known_curve():
    x = np.linspace(0, 0.1, 11)
    y = 3.0 * x - 0.9 * x ** 2 + 2.7 * x ** 3
    c2, c3 = model_bench.normalised_cubic(x, y)
    assert c2 == pytest.approx(-0.9 / 9, rel=1e-6)
    assert c3 == pytest.approx(2.7 / 27, rel=1e-6)


def test_spice_numbers():
    assert model_bench.spice_number("30f") == pytest.approx(30e-15)
    assert model_bench.spice_number("59.58e-6") == pytest.approx(59.58e-6)
    assert model_bench.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("C")


def test_networks_are_read_by_node_pair():
    elements = model_bench.network_elements()
    values = {(subcircuit, name): 1.0 for subcircuit, name, *_ in elements}
    found = model_bench.networks(elements, values)
    # bt1 has two C3 units and two C2 units, each of 1 in this count, and its C3 node has a wire load
    assert found["bt1"]["c_3"] == 3.0
    assert found["bt1"]["c_2"] == 2.0
    assert found["diff"]["r_0"] == 1.0


# long records

def test_pile_up_at_a_low_rate_matches_a_lone_pulse():
    channel = model.Channel(ideal_record())
    lone = measure.pulse_peak(*ideal_pulse(), model.PULSE_START)[0]
    peak, _, _ = model_records.periodic_peak(channel, 1e-3)
    assert peak == pytest.approx(lone, rel=1e-3)


def test_pile_up_floor_is_the_undershoot_then_overlap():
    channel = model.Channel(ideal_record())
    lone = measure.pulse_peak(*ideal_pulse(), model.PULSE_START)[0]
    # 2 us apart each pulse has ended, and the floor is the ideal undershoot of 0.40 %
    _, floor, _ = model_records.periodic_peak(channel, 2e-6)
    assert -floor / lone * 100 == pytest.approx(0.40, abs=0.01)
    # 1 us apart the next pulse starts on the tail of the last, which never gets back to rest
    _, floor, _ = model_records.periodic_peak(channel, 1e-6)
    assert floor > 0.05 * lone


def test_records_need_a_corner_and_a_folder(tmp_path):
    with pytest.raises(ModelError, match="CORNER=FOLDER"):
        model_records.record_of(str(tmp_path))
    with pytest.raises(ModelError, match="missing"):
        model_records.record_of(f"tt={tmp_path}")
