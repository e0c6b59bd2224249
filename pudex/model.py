"""Python model of the PUDEX channel, built from the parameters that the block simulations give."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from pudex import measure
from pudex.measure import MeasureError

SUPPLY_SINE = 0.010
PSR_BAND = (100e3, 5e6)
INL_RANGE = (10e-15, 70e-15)
DETECTOR = 2e-12

# detector current: 1.8 ns with 0.2 ns edges, as in the benches
PULSE_START = 2e-6
PULSE_WIDTH = 1.8e-9
PULSE_EDGE = 0.2e-9

# time grid of the inverse transform: 0.5 ns steps over 131 us, long enough for tau_F to die out
STEP = 0.5e-9
SAMPLES = 2 ** 18

# ideal shaper of the specification
A0 = 1.4766878
A1, W1 = 1.4166647, 0.5978596
A2, W2 = 1.2036832, 1.2994843


class ModelError(Exception):
    pass


# parameter record

RECORD_FIELDS = {
    "csa": ("c_f", "r_f", "c_t", "a0", "gbw"),
    "pzc": ("c_pzc", "r_pz", "r_s"),
    "diff": ("r_0", "c_0", "c_g", "a0", "gbw"),
    "bt1": ("r_6", "r_1", "r_2", "c_3", "c_2", "c_g", "a0", "gbw"),
    "bt2": ("r_6", "r_1", "r_2", "c_3", "c_2", "c_g", "a0", "gbw"),
    "filter": ("r_o", "c_o"),
    "fast": ("c_d", "r_1", "c_f", "r_f", "c_g", "a0", "gbw"),
    "noise": ("s_i", "k_i", "s_v", "k_f"),
}
NONLINEAR_STAGES = ("csa",)
DYNAMIC_STAGES = ("diff", "bt1", "bt2")
NOISE_TABLES = ("pz", "diff", "bt1", "bt2")
SUPPLY_NODES = ("csa", "diff", "bt1", "bt2", "slow")


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"parameter {where} must be positive: {value!r}")
    return float(value)


def _series(values, where, length=None):
    if not isinstance(values, list) or not values:
        raise ModelError(f"parameter {where} is not a list of numbers")
    array = np.array([_number(value, where, positive=False) for value in values])
    if length is not None and array.size != length:
        raise ModelError(f"parameter {where} has {array.size} values, not {length}")
    return array


def _frequency_table(record, name):
    """A table of the record with its frequencies, which must rise from above zero."""
    table = record.get(name)
    if not isinstance(table, dict):
        raise ModelError(f"parameter record has no {name}")
    frequency = _series(table.get("frequency"), f"{name}.frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError(f"{name}.frequency must rise from above zero")
    return table, frequency


def check_record(record):
    """Every parameter the model reads, present, finite and of the right sign. Returns the record."""
    if not isinstance(record, dict):
        raise ModelError("parameter record is not a table")
    for block, names in RECORD_FIELDS.items():
        if not isinstance(record.get(block), dict):
            raise ModelError(f"parameter record has no block {block}")
        for name in names:
            if name not in record[block]:
                raise ModelError(f"parameter record has no {block}.{name}")
            # a noise density may be zero, every component value must be positive
            value = _number(record[block][name], f"{block}.{name}", positive=block != "noise")
            if value < 0:
                raise ModelError(f"parameter {block}.{name} is a negative density: {value!r}")
    nonlinear = record.get("nonlinearity")
    if not isinstance(nonlinear, dict):
        raise ModelError("parameter record has no nonlinearity")
    swing = record.get("swing")
    if not isinstance(swing, dict):
        raise ModelError("parameter record has no swing")
    for stage in NONLINEAR_STAGES:
        _series(nonlinear.get(stage), f"nonlinearity.{stage}", 2)
        _number(swing.get(stage), f"swing.{stage}")
    dynamic = record.get("dynamic")
    if not isinstance(dynamic, dict):
        raise ModelError("parameter record has no dynamic")
    for stage in DYNAMIC_STAGES:
        block = dynamic.get(stage)
        if not isinstance(block, dict):
            raise ModelError(f"parameter record has no dynamic.{stage}")
        _number(block.get("start"), f"dynamic.{stage}.start", positive=False)
        _number(block.get("step"), f"dynamic.{stage}.step")
        _number(block.get("charge"), f"dynamic.{stage}.charge")
        terms = block.get("terms")
        if not isinstance(terms, list) or not terms:
            raise ModelError(f"parameter dynamic.{stage}.terms is not a list of waveforms")
        length = _series(terms[0], f"dynamic.{stage}.terms").size
        for term in terms[1:]:
            _series(term, f"dynamic.{stage}.terms", length)
    tables, frequency = _frequency_table(record, "noise_tables")
    for name in NOISE_TABLES:
        if np.any(_series(tables.get(name), f"noise_tables.{name}", frequency.size) < 0):
            raise ModelError(f"noise_tables.{name} holds a negative density")
    supply, frequency = _frequency_table(record, "supply")
    for node in SUPPLY_NODES:
        for part in ("real", "imag"):
            _series(supply.get(f"{node}_{part}"), f"supply.{node}_{part}", frequency.size)
    return record


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing parameter record {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a JSON parameter record ({error})") from None
    return check_record(record)


def write_record(record, path):
    check_record(record)
    Path(path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def log_interp(frequency, table_frequency, values):
    """values, real or complex, at frequency, interpolated over the log of the table's frequency."""
    at, table = np.log(frequency), np.log(table_frequency)
    if np.iscomplexobj(values):
        return np.interp(at, table, np.real(values)) + 1j * np.interp(at, table, np.imag(values))
    return np.interp(at, table, values)


# amplifiers and stages

def amplifier(s, a0, gbw):
    """Open-loop gain with one pole, gbw in rad/s."""
    return a0 / (1 + s * a0 / gbw)


def inverting_stage(y_in, y_feedback, y_self, y_ground, gain):
    """V_out / V_in of an amplifier with input admittance y_in into its virtual ground.

    y_feedback is the feedback network's transfer admittance from the output, y_self its own
    admittance at the virtual ground with the output grounded, y_ground everything else there.
    """
    total = y_in + y_self + y_ground
    return -y_in / (y_feedback + total / gain)


def stage_noise_gain(y_in, y_feedback, y_self, y_ground, gain):
    """V_out per volt of input noise at the amplifier's input."""
    total = y_in + y_self + y_ground
    return total / (y_feedback + total / gain)


def stage_current_gain(y_in, y_feedback, y_self, y_ground, gain):
    """V_out per ampere into the virtual ground."""
    total = y_in + y_self + y_ground
    return -1 / (y_feedback + total / gain)


def pole_zero(s, block):
    """Admittance of the pole-zero network: R_S in series with C_PZC and R_PZ in parallel."""
    return 1 / (block["r_s"] + 1 / (s * block["c_pzc"] + 1 / block["r_pz"]))


def bridged_t(s, block):
    """Admittances of a bridged-T section: R6 in, R1 (output side) and R2 in series back to the
    virtual ground with C3 from their junction to VSS, and C2 across them.

    With an ideal amplifier this gives -((R1+R2)/R6)(1 + s C3 R1 R2/(R1+R2)) /
    (1 + s C2 (R1+R2) + s^2 C2 C3 R1 R2).
    """
    r_1, r_2, c_3 = block["r_1"], block["r_2"], block["c_3"]
    tee = r_1 + r_2 + s * c_3 * r_1 * r_2
    y_feedback = s * block["c_2"] + 1 / tee
    y_self = s * block["c_2"] + (1 + s * c_3 * r_1) / tee
    return 1 / block["r_6"], y_feedback, y_self, s * block["c_g"]


def bridged_t_stage(s, block):
    """V_out / V_in of a bridged-T section around its amplifier."""
    return inverting_stage(*bridged_t(s, block), amplifier(s, block["a0"], block["gbw"]))


class Channel:
    """Transfer functions of the channel at one corner, from its parameter record."""

    def __init__(self, record, detector=DETECTOR):
        self.record = check_record(record)
        self.detector = detector

    def _block(self, name):
        return self.record[name]

    # CSA

    def c_t(self):
        return self._block("csa")["c_t"] - DETECTOR + self.detector

    def csa(self, s):
        """CSA_OUT per ampere into IN: -1/(Y_F + (Y_F + Y_T)/A), about -1/(s C_F) T/(1+T)."""
        block = self._block("csa")
        y_f = s * block["c_f"] + 1 / block["r_f"]
        y_t = s * self.c_t()
        return -1 / (y_f + (y_f + y_t) / amplifier(s, block["a0"], block["gbw"]))

    # slow path

    def _diff_network(self, s):
        pzc, diff = self._block("pzc"), self._block("diff")
        y_in = pole_zero(s, pzc)
        y_feedback = s * diff["c_0"] + 1 / diff["r_0"]
        return y_in, y_feedback, y_feedback, s * diff["c_g"], amplifier(s, diff["a0"], diff["gbw"])

    def _bridged_t(self, s, name):
        block = self._block(name)
        return (*bridged_t(s, block), amplifier(s, block["a0"], block["gbw"]))

    def diff(self, s):
        return inverting_stage(*self._diff_network(s))

    def bt1(self, s):
        return bridged_t_stage(s, self._block("bt1"))

    def bt2(self, s):
        return bridged_t_stage(s, self._block("bt2"))

    def output_filter(self, s):
        block = self._block("filter")
        return 1 / (1 + s * block["r_o"] * block["c_o"])

    def slow(self, s):
        """SLOW_OUT per ampere into IN."""
        return self.csa(s) * self.diff(s) * self.bt1(s) * self.bt2(s) * self.output_filter(s)

    # fast path

    def fast(self, s):
        """FAST_OUT per ampere into IN: CR-RC around fast_amp."""
        block = self._block("fast")
        y_in = s * block["c_d"] / (1 + s * block["r_1"] * block["c_d"])
        y_feedback = s * block["c_f"] + 1 / block["r_f"]
        stage = inverting_stage(y_in, y_feedback, y_feedback, s * block["c_g"],
                                amplifier(s, block["a0"], block["gbw"]))
        return self.csa(s) * stage

    # noise, each source's transfer to SLOW_OUT

    def noise_transfers(self, s):
        after_diff = self.bt1(s) * self.bt2(s) * self.output_filter(s)
        after_bt1 = self.bt2(s) * self.output_filter(s)
        return {
            "in": self.slow(s),
            "pz": stage_current_gain(*self._diff_network(s)) * after_diff,
            "diff": stage_noise_gain(*self._diff_network(s)) * after_diff,
            "bt1": stage_noise_gain(*self._bridged_t(s, "bt1")) * after_bt1,
            "bt2": stage_noise_gain(*self._bridged_t(s, "bt2")) * self.output_filter(s),
        }

    def input_noise(self, frequency):
        """Current noise density at IN, A^2/Hz: white and flicker current, and the white and
        flicker voltage noise of the CSA on C_T + C_F."""
        noise = self._block("noise")
        capacitance = self.c_t() + self._block("csa")["c_f"]
        current = noise["s_i"] + noise["k_i"] / frequency
        voltage = noise["s_v"] + noise["k_f"] / frequency
        return current + (2 * math.pi * frequency * capacitance) ** 2 * voltage

    def output_noise(self, frequency):
        """SLOW_OUT noise density, V/rtHz."""
        transfers = self.noise_transfers(2j * math.pi * frequency)
        tables = self.record["noise_tables"]
        table_frequency = np.array(tables["frequency"])
        power = np.abs(transfers["in"]) ** 2 * self.input_noise(frequency)
        for name in NOISE_TABLES:
            density = log_interp(frequency, table_frequency, np.array(tables[name]))
            power = power + np.abs(transfers[name]) ** 2 * density ** 2
        return np.sqrt(power)

    # supply

    def supply_output(self, frequency):
        """SLOW_OUT per volt on VDD: each block's own injection passed through the stages after it."""
        supply = self.record["supply"]
        table_frequency = np.array(supply["frequency"])
        s = 2j * math.pi * frequency

        def own(node):
            values = np.array(supply[f"{node}_real"]) + 1j * np.array(supply[f"{node}_imag"])
            return log_interp(frequency, table_frequency, values)

        output_filter = self.output_filter(s)
        after = {
            "csa": self.diff(s) * self.bt1(s) * self.bt2(s) * output_filter,
            "diff": self.bt1(s) * self.bt2(s) * output_filter,
            "bt1": self.bt2(s) * output_filter,
            "bt2": output_filter,
            "slow": np.ones_like(s),
        }
        return sum(own(node) * after[node] for node in SUPPLY_NODES)


# time response

def detector_charge(time, charge, start=PULSE_START):
    """Charge delivered by time t by the benches' trapezoid of 1.8 ns with 0.2 ns edges."""
    height = charge / PULSE_WIDTH
    rise = np.clip(time - start, 0, PULSE_EDGE)
    flat = np.clip(time - start - PULSE_EDGE, 0, PULSE_WIDTH - PULSE_EDGE)
    fall = np.clip(time - start - PULSE_WIDTH, 0, PULSE_EDGE)
    return height * (rise ** 2 / (2 * PULSE_EDGE) + flat + fall - fall ** 2 / (2 * PULSE_EDGE))


def detector_current(time, charge, start=PULSE_START):
    """The detector current averaged over each time step, so that every step carries its exact
    share of the charge. Plain samples at 0.5 ns would lose a sixth of a 1.8 ns pulse."""
    return (detector_charge(time + STEP / 2, charge, start) - detector_charge(time - STEP / 2, charge, start)) / STEP


def time_grid():
    return np.arange(SAMPLES) * STEP


def respond(transfer, signal):
    """Output of a linear block, by its transfer on the FFT grid of the signal."""
    samples = len(signal)
    frequency = np.fft.rfftfreq(samples, STEP)
    spectrum = np.fft.rfft(signal) * transfer(2j * math.pi * frequency)
    return np.fft.irfft(spectrum, samples)


def compress(signal, coefficients):
    """Static nonlinearity normalised to unit slope: u + c2 u^2 + c3 u^3."""
    c2, c3 = coefficients
    return signal + c2 * signal ** 2 + c3 * signal ** 3


def dynamic_response(block, charge, time, start=PULSE_START, period=None):
    """A stage's output beyond its linear response, for one detector pulse at start.

    block holds waveforms a_k(t) measured from the pulse start, and the output of the pulse is
    sum of a_k (Q / Q_ref)^(k + 2). Outside the measured window the term is zero. With a period,
    the pulse repeats and the waveform wraps around the record.
    """
    terms = np.array(block["terms"], float)
    ratio = charge / block["charge"]
    shape = sum(term * ratio ** (power + 2) for power, term in enumerate(terms))
    delay = time - start - block["start"]
    if period is not None:
        delay = np.mod(delay, period)
    # rounded so that a time on the measured grid does not fall just past its last sample
    index = np.round(delay / block["step"], 6)
    return np.interp(index, np.arange(shape.size), shape, left=0.0, right=0.0)


def slow_stages(channel, signal, charge, start=PULSE_START, period=None):
    """CSA_OUT and SLOW_OUT, from their rest levels, for the detector current signal.

    The differentiator's block simulation is driven by the real CSA, so its measured large-signal
    terms hold the CSA's own nonlinearity as well. The CSA's static cubic therefore shapes only the
    CSA_OUT that is reported, and is not passed on.
    """
    record = channel.record
    csa = respond(channel.csa, signal)
    time = np.arange(csa.size) * STEP
    signal = csa
    for name, transfer in (("diff", channel.diff), ("bt1", channel.bt1), ("bt2", channel.bt2)):
        signal = respond(transfer, signal) + dynamic_response(record["dynamic"][name], charge, time, start, period)
    return compress(csa, record["nonlinearity"]["csa"]), respond(channel.output_filter, signal)


def slow_pulse(channel, charge, nonlinear=True):
    """SLOW_OUT above its rest level for a detector charge, stage by stage."""
    time = time_grid()
    signal = detector_current(time, charge)
    if not nonlinear:
        for transfer in (channel.csa, channel.diff, channel.bt1, channel.bt2, channel.output_filter):
            signal = respond(transfer, signal)
        return time, signal
    return time, slow_stages(channel, signal, charge)[1]


def fast_pulse(channel, charge):
    time = time_grid()
    return time, respond(channel.fast, detector_current(time, charge))


# figures

def noise_frequencies():
    return np.logspace(1, 9, 801)


def enc_electrons(channel, gain):
    frequency = noise_frequencies()
    return measure.enc_electrons(frequency, channel.output_noise(frequency), gain)


def pulse_gain(channel, charge=40e-15):
    """Peak per coulomb of the linear channel."""
    time, slow = slow_pulse(channel, charge, nonlinear=False)
    return measure.pulse_peak(time, slow, PULSE_START)[0] / charge


def psr_charge(channel, gain, frequency=None):
    """Input-referred charge of a 10 mV supply sine, largest over the band, in coulombs."""
    if frequency is None:
        frequency = np.logspace(math.log10(PSR_BAND[0]), math.log10(PSR_BAND[1]), 200)
    return float(np.max(np.abs(channel.supply_output(frequency))) * SUPPLY_SINE / gain)


def figures(record, charge=40e-15):
    """The model's own figures at one corner, as printed by the model bench."""
    channel = Channel(record)
    try:
        time, slow = slow_pulse(channel, charge)
        peak, _, _ = measure.pulse_peak(time, slow, PULSE_START)
        tpeak = measure.peaking_time(time, slow, PULSE_START)
        undershoot = measure.undershoot_pct(time, slow, PULSE_START)
        charges = np.linspace(*INL_RANGE, 7)
        peaks = [measure.pulse_peak(*slow_pulse(channel, value), PULSE_START)[0] for value in charges]
        inl = measure.inl_pct(charges, peaks)
        gain = pulse_gain(channel)
        enc = enc_electrons(channel, gain)
        psr = psr_charge(channel, gain)
        fast_time, fast = fast_pulse(channel, charge)
        fast_tpeak = measure.peaking_time(fast_time, fast, PULSE_START)
    except MeasureError as error:
        raise ModelError(f"model waveform: {error}") from None
    return {
        "model_peak_mv": peak * 1e3,
        "model_gain_mv_per_fc": peak / charge * 1e-12,
        "model_tpeak_ns": tpeak * 1e9,
        "model_undershoot_pct": undershoot,
        "model_inl_pct": inl,
        "model_enc_e": enc,
        "model_psr_fc": psr * 1e15,
        "model_fast_tpeak_ns": fast_tpeak * 1e9,
    }


def peak_error_pct(model_peak, transistor_peak):
    """|model - transistors| / transistors, in %."""
    for name, value in (("model", model_peak), ("transistor", transistor_peak)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} peak must be a positive number, not {value!r}")
    return abs(model_peak - transistor_peak) / transistor_peak * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block simulations, parameters, model and transistors at $SIGNOFF_CORNER")
    show = commands.add_parser("figures", help="the model's figures from a parameter record")
    show.add_argument("record")
    records = commands.add_parser("records", help="long records from the parameter records of model runs")
    records.add_argument("out")
    records.add_argument("runs", nargs="+", help="CORNER=FOLDER of a signoff sim run of the model bench")
    args = parser.parse_args(argv)

    if args.command == "bench":
        from pudex import model_bench
        return model_bench.main()
    if args.command == "records":
        from pudex import model_records
        return model_records.main(args.out, args.runs)
    try:
        values = figures(read_record(args.record))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(values)


if __name__ == "__main__":
    sys.exit(main())
