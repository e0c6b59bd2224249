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
        "pzc": {"c_pzc": 16 * c_f, "r_pz": r_f / 16, "r_s": 1e-6},
        "diff": {"r_0": 28e3, "c_0": TAU / (model.A0 * 28e3), "c_g": 1e-30, "a0": 1e12, "gbw": 1e18},
        "bt1": bridged_t(model.A1, model.W1),
        "bt2": bridged_t(model.A2, model.W2),
        "filter": {"r_o": 1e-6, "c_o": 1e-12},
        "fast": {"c_d": 0.8e-12, "r_1": 28.75e3, "c_f": 0.4e-12, "r_f": 57.5e3, "c_g": 1e-30, "a0": 1e12, "gbw": 1e18},
        "noise": {"s_i": 0.0, "k_i": 0.0, "s_v": 0.0, "k_f": 0.0},
        "nonlinearity": {stage: [0.0, 0.0] for stage in model.NONLINEAR_STAGES},
        "swing": {stage: 0.5 for stage in model.NONLINEAR_STAGES},
        "dynamic": {stage: {"start": 0.0, "step": model.STEP, "charge": 100e-15, "terms": [[0.0, 0.0]]}
                    for stage in model.DYNAMIC_STAGES},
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


def test_bt2_term_adds_at_the_output_with_its_sign():
    # the ideal record's output filter has no delay, so a -2 mV term of bt2 at 100 fC from 0.2 to
    # 1 us after the pulse lowers the peak by 2 mV (Q / 100 fC)^2
    delay = np.arange(0, 1e-6, model.STEP)
    record = ideal_record()
    record["dynamic"]["bt2"]["terms"] = [list(np.where(delay >= 0.2e-6, -2e-3, 0.0))]
    for charge in (50e-15, 100e-15):
        time, slow = model.slow_pulse(model.Channel(record), charge)
        linear = measure.pulse_peak(*ideal_pulse(charge), model.PULSE_START)[0]
        expected = linear - 2e-3 * (charge / 100e-15) ** 2
        assert measure.pulse_peak(time, slow, model.PULSE_START)[0] == pytest.approx(expected, rel=1e-4)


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


def test_record_without_dynamic_terms_fails():
    record = ideal_record()
    del record["dynamic"]["diff"]
    with pytest.raises(ModelError, match="dynamic.diff"):
        model.check_record(record)


def test_record_with_unequal_dynamic_terms_fails():
    record = ideal_record()
    record["dynamic"]["diff"]["terms"] = [[0.0, 0.0], [0.0]]
    with pytest.raises(ModelError, match="dynamic.diff.terms"):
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
    # bt1 has four C3 units and three C2 units, each of 1 in this count, and its C3 node has a wire load
    assert found["bt1"]["c_3"] == 5.0
    assert found["bt1"]["c_2"] == 3.0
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


# large-signal terms of the differentiator

def linear_diff(charge, samples=4000):
    """DIFF of the ideal record, from rest, over the first 2 us after the start of a detector pulse."""
    channel = model.Channel(ideal_record())
    time = model.time_grid()
    diff = model.respond(channel.diff, model.respond(channel.csa, model.detector_current(time, charge)))
    first = int(round(model.PULSE_START / model.STEP))
    return diff[first:first + samples]


def record_with_diff_term(terms, start=0.0):
    record = ideal_record()
    record["dynamic"]["diff"] = {"start": start, "step": model.STEP, "charge": 100e-15,
                                 "terms": [list(term) for term in terms]}
    return record


def test_dynamic_terms_of_a_known_response():
    delay = np.arange(200) * model.STEP
    shapes = [np.exp(-delay / 20e-9), np.sin(delay / 15e-9), delay / delay[-1], -np.cos(delay / 40e-9)]
    charges = np.array(model_bench.PULSE_CHARGES)
    waveforms = [sum(shape * (charge / 100e-15) ** (power + 1) for power, shape in enumerate(shapes))
                 for charge in charges]
    terms = model_bench.dynamic_terms(charges, waveforms, 100e-15, powers=4)
    assert terms.shape == (3, 200)
    for term, shape in zip(terms, shapes[1:]):
        assert np.allclose(term, shape, atol=1e-9)


def test_dynamic_terms_are_given_at_the_reference_charge():
    # y = x^2 with x = Q / 50 fC is (Q / 100 fC)^2 times 4
    charges = np.array([10, 20, 30, 50]) * 1e-15
    waveforms = [np.full(5, (charge / 50e-15) ** 2) for charge in charges]
    terms = model_bench.dynamic_terms(charges, waveforms, 100e-15, powers=3)
    assert np.allclose(terms[0], 4.0)
    assert np.allclose(terms[1], 0.0, atol=1e-9)


@pytest.mark.parametrize("charges, waveforms", [
    ([10e-15, 40e-15, 70e-15], [[0.0, 1.0]] * 3),
    ([10e-15, 40e-15, 70e-15, 100e-15], [[0.0, 1.0]] * 3),
    ([10e-15, 40e-15, 70e-15, 100e-15], [[0.0, 1.0], [0.0, 1.0], [0.0], [0.0, 1.0]]),
    ([10e-15, 40e-15, 70e-15, 100e-15], [[0.0, 1.0], [0.0, float("nan")], [0.0, 1.0], [0.0, 1.0]]),
    ([10e-15, 40e-15, 40e-15, 100e-15], [[0.0, 1.0]] * 4),
    ([10e-15, -40e-15, 70e-15, 100e-15], [[0.0, 1.0]] * 4),
])
def test_dynamic_terms_refuse_bad_input(charges, waveforms):
    with pytest.raises(model_bench.BenchError):
        model_bench.dynamic_terms(charges, waveforms, 100e-15, powers=3)


def test_dynamic_response_scales_with_each_power_of_the_charge():
    block = {"start": 0.0, "step": model.STEP, "charge": 100e-15, "terms": [[0.0, 1.0, 0.0], [0.0, 0.0, 1.0]]}
    time = model.PULSE_START + np.arange(3) * model.STEP
    # at half the reference charge, a_2 counts a quarter and a_3 an eighth
    assert np.allclose(model.dynamic_response(block, 50e-15, time), [0.0, 0.25, 0.125])
    assert np.allclose(model.dynamic_response(block, 100e-15, time), [0.0, 1.0, 1.0])


def test_dynamic_response_sits_at_the_pulse_and_wraps_with_a_period():
    block = {"start": -2 * model.STEP, "step": model.STEP, "charge": 100e-15, "terms": [[0.0, 0.0, 1.0, 0.0]]}
    time = np.arange(10) * model.STEP
    lone = model.dynamic_response(block, 100e-15, time, start=4 * model.STEP)
    assert np.argmax(lone) == 4 and lone.sum() == pytest.approx(1.0)
    # pulse at step 1: the sample two steps before it is the last of a four-step period
    wrapped = model.dynamic_response(block, 100e-15, time[:4], start=1 * model.STEP, period=4 * model.STEP)
    assert np.allclose(wrapped, [0.0, 1.0, 0.0, 0.0])


@pytest.mark.parametrize("charge", [40e-15, 70e-15])
def test_differentiator_term_compresses_the_pulse_with_its_sign(charge):
    # a_2 = -k DIFF(Q_ref) makes DIFF(Q) = (1 - k Q / Q_ref) times its linear value
    k = 0.1
    record = record_with_diff_term([-k * linear_diff(100e-15)])
    time, slow = model.slow_pulse(model.Channel(record), charge)
    linear = measure.pulse_peak(*ideal_pulse(charge), model.PULSE_START)[0]
    expected = linear * (1 - k * charge / 100e-15)
    assert measure.pulse_peak(time, slow, model.PULSE_START)[0] == pytest.approx(expected, rel=2e-3)


def test_differentiator_term_sets_the_model_inl():
    # the same compression applied by hand to the linear peaks gives the same INL
    k = 0.05
    record = record_with_diff_term([-k * linear_diff(100e-15)])
    channel = model.Channel(record)
    charges = np.linspace(10e-15, 70e-15, 7)
    peaks = [measure.pulse_peak(*model.slow_pulse(channel, charge), model.PULSE_START)[0] for charge in charges]
    expected = [measure.pulse_peak(*ideal_pulse(charge), model.PULSE_START)[0] * (1 - k * charge / 100e-15)
                for charge in charges]
    assert measure.inl_pct(charges, peaks) == pytest.approx(measure.inl_pct(charges, expected), rel=0.01)
    assert measure.inl_pct(charges, peaks) > 0.1


def test_pile_up_at_a_low_rate_keeps_the_differentiator_term():
    record = record_with_diff_term([-0.1 * linear_diff(100e-15)])
    channel = model.Channel(record)
    lone = measure.pulse_peak(*model.slow_pulse(channel, model_records.PILE_UP_CHARGE), model.PULSE_START)[0]
    peak, _, _ = model_records.periodic_peak(channel, 1e-3)
    assert peak == pytest.approx(lone, rel=1e-3)
    assert lone < 0.97 * measure.pulse_peak(*ideal_pulse(), model.PULSE_START)[0]


# transfer deck records

def transfer_file(path, charge, csa_step=-2e12, diff_gain=3e12, por=0.0, end=1.25e-6):
    time = np.arange(0, end, 1e-9)
    delay = np.clip(time - model_bench.PULSE_AT, 0, None)
    started = time >= model_bench.PULSE_AT
    csa = 0.57 + np.where(started, csa_step * charge, 0.0)
    diff = 0.57 + np.where(started, diff_gain * charge * np.exp(-delay / 165e-9), 0.0)
    bt1 = 0.57 - np.where(started, diff_gain * charge * np.sin(delay / 300e-9), 0.0)
    bt2 = 0.3 + np.where(started, diff_gain * charge * np.sin(delay / 400e-9), 0.0)
    lines = ["time csa diff bt1 bt2 por"] + [f"{t:.12e} {c:.12e} {d:.12e} {b:.12e} {e:.12e} {por:.3e}"
                                             for t, c, d, b, e in zip(time, csa, diff, bt1, bt2)]
    path.write_text("\n".join(lines) + "\n")


def transfer_files(folder, **options):
    for charge in model_bench.PULSE_CHARGES:
        transfer_file(folder / model_bench.pulse_file(charge), charge, **options)


def test_transfer_records_give_the_csa_steps(tmp_path):
    transfer_files(tmp_path)
    charges, pulses = model_bench.transfer_pulses(tmp_path)
    steps = model_bench.csa_steps(pulses)
    assert np.allclose(steps, -2e12 * charges)
    assert np.interp(0.0, *pulses[-1]["diff"]) == pytest.approx(3e12 * 100e-15)


def test_transfer_records_of_a_linear_block_give_no_dynamic_terms(tmp_path):
    transfer_files(tmp_path)
    charges, pulses = model_bench.transfer_pulses(tmp_path)
    terms = model_bench.large_signal_terms(charges, pulses, ideal_record())
    for stage in model.DYNAMIC_STAGES:
        assert terms[stage]["charge"] == pytest.approx(100e-15)
        assert np.max(np.abs(terms[stage]["terms"])) < 1e-9


def exponential_through_a_pole(delay, gain=-2.0, tau_in=165e-9, tau=50e-9):
    """A pulse exp(-t / tau_in) through gain / (1 + s tau)."""
    t = np.clip(delay, 0, None)
    return gain * tau_in / (tau_in - tau) * (np.exp(-t / tau_in) - np.exp(-t / tau))


def test_residual_of_a_linear_stage_is_its_own_error_only():
    delay = np.arange(-50e-9, 1.5e-6, 0.2e-9)
    before = (delay, np.where(delay >= 0, np.exp(-np.clip(delay, 0, None) / 165e-9), 0.0))
    transfer = lambda s: -2.0 / (1 + s * 50e-9)
    exact = (delay, exponential_through_a_pole(delay))
    peak = np.max(np.abs(exponential_through_a_pole(delay)))
    # the 0.5 ns steps of the model's grid leave about 1 % of the peak at the sharp start
    assert np.max(np.abs(model_bench.residual(before, exact, transfer))) < 0.02 * peak
    # an output of the wrong sign, or twice the gain, leaves the whole response over
    flipped = (delay, -exponential_through_a_pole(delay))
    doubled = (delay, exponential_through_a_pole(delay, gain=-4.0))
    assert np.max(np.abs(model_bench.residual(before, flipped, transfer))) == pytest.approx(2 * peak, rel=0.02)
    assert np.max(np.abs(model_bench.residual(before, doubled, transfer))) == pytest.approx(peak, rel=0.02)


def test_bt1_terms_are_what_bt1_adds_to_its_linear_response(tmp_path):
    # BT1 of each pulse is the linear bt1 of the ideal record plus 1 mV (Q / 100 fC)^2 from 100 ns on
    transfer_files(tmp_path)
    charges, pulses = model_bench.transfer_pulses(tmp_path)
    block = ideal_record()["bt1"]
    stage = lambda s: model.bridged_t_stage(s, block)
    delay = model_bench.window()
    for charge, pulse in zip(charges, pulses):
        # the residual of an output that stays at rest is the linear response with its sign turned
        linear = -model_bench.residual(pulse["diff"], (delay, np.zeros_like(delay)), stage)
        added = 1e-3 * (charge / 100e-15) ** 2 * (delay >= 100e-9)
        pulse["bt1"] = (delay, linear + added)
    terms = model_bench.large_signal_terms(charges, pulses, ideal_record())["bt1"]
    quadratic = np.array(terms["terms"][0])
    assert np.allclose(quadratic[delay >= 101e-9], 1e-3, atol=2e-5)
    assert np.allclose(quadratic[delay < 99e-9], 0.0, atol=2e-5)
    assert np.max(np.abs(terms["terms"][1:])) < 2e-5


def test_transfer_deck_runs_the_charges_that_the_bench_reads():
    deck = (Path(model_bench.DECKS) / "transfer.sp").read_text()
    loop = next(line for line in deck.splitlines() if line.strip().startswith("foreach"))
    names = loop.split()[2:]
    assert [model_bench.spice_number(name) for name in names] == pytest.approx(list(model_bench.PULSE_CHARGES))
    assert all(f"transfer_{name}.txt" == model_bench.pulse_file(model_bench.spice_number(name)) for name in names)


def test_transfer_records_missing_one_charge_fail(tmp_path):
    transfer_files(tmp_path)
    (tmp_path / model_bench.pulse_file(55e-15)).unlink()
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.transfer_pulses(tmp_path)


def test_garbled_transfer_record_fails(tmp_path):
    transfer_files(tmp_path)
    (tmp_path / model_bench.pulse_file(40e-15)).write_text((CASES / "model_transfer_garbled.txt").read_text())
    with pytest.raises(model_bench.BenchError):
        model_bench.transfer_pulses(tmp_path)


def test_transfer_record_with_por_asserted_fails(tmp_path):
    transfer_files(tmp_path, por=1.2)
    with pytest.raises(model_bench.BenchError, match="POR"):
        model_bench.transfer_pulses(tmp_path)


def test_transfer_record_cut_short_fails(tmp_path):
    transfer_files(tmp_path, end=0.8e-6)
    with pytest.raises(model_bench.BenchError, match="cover"):
        model_bench.transfer_pulses(tmp_path)
