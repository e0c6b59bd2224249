import math

import numpy as np
import pytest

from pudex import post

STEP = 1e-9


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def grid(length, start):
    """1 ns steps plus the detector's corners, as the simulator's breakpoints give them."""
    return np.union1d(np.arange(0, length, STEP), start + np.array([0, 0.2e-9, 1.8e-9, 2.0e-9]))


def detector(time, start, charge):
    """Trapezoid of 1.8 ns carrying the charge, like the benches' detector."""
    height = charge / 1.8e-9
    return np.interp(time, [0, start, start + 0.2e-9, start + 1.8e-9, start + 2.0e-9, 1], [0, 0, height, height, 0, 0])


def shaped(time, start, height, tau=100e-9, order=4):
    x = np.clip((time - start) / tau, 0, None)
    return height * (x / order) ** order * np.exp(order - x)


def pulse_file(path, start=2e-6, charge=40e-15, gain=5e12, baseline=0.4, length=6e-6, por=0.0):
    time = grid(length, start)
    write(path, {"time": time, "slow": baseline + shaped(time, start, gain * charge),
                 "fast": 0.6 + shaped(time, start, 1e12 * charge, tau=7.5e-9), "idet": detector(time, start, charge),
                 "por": por * np.ones_like(time)})


def test_channel_reads_the_slow_peak(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    figures = post.channel(tmp_path)
    assert figures["slow_peak_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["fast_peak_mv"] == pytest.approx(40, rel=1e-3)


def test_pulse_with_por_asserted_is_refused(tmp_path):
    pulse_file(tmp_path / "pulse.txt", por=1.2)
    with pytest.raises(post.MeasureError, match="POR"):
        post.channel(tmp_path)


def test_pulse_peaking_time(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    assert post.pulse(tmp_path)["tpeak_ns"] == pytest.approx((4 - 0.531456) * 100, rel=3e-3)


def test_linearity_of_a_compressing_channel(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CSA)
    charges = np.arange(10, 71, 10) * 1e-15
    # peaks of 5 mV/fC less a square term, so the line deviates by a known amount
    for index, charge in enumerate(charges):
        time = grid(3e-6, 1e-6)
        peak = 5e12 * charge - 6e24 * charge ** 2
        write(tmp_path / f"linearity_{index}.txt", {"time": time, "slow": 0.4 + shaped(time, 1e-6, peak),
                                                    "idet": detector(time, 1e-6, charge),
                                                    "por": np.zeros_like(time)})
    peaks = 5e12 * charges - 6e24 * charges ** 2
    slope, offset = np.polyfit(charges, peaks, 1)
    expected = np.max(np.abs(peaks - slope * charges - offset)) / (slope * charges[-1] + offset) * 100
    assert post.linearity(tmp_path)["inl_pct"] == pytest.approx(expected, rel=2e-3)
    assert expected > 0.5


SCHEMATIC_CSA = """* csa
.subckt csa VDD VSS IN OUT
XM1 D1 IN VSS VSS sg13_lv_nmos w=80u l=0.15u ng=80 m=1
XCF IN OUT cap_cmim w=18.2u l=18.2u m=1
.ends csa
"""
EXTRACTED_CSA = SCHEMATIC_CSA.replace("XCF", "C0 IN VSS 3.2f\nXCF")


@pytest.mark.parametrize("netlist, name", [(SCHEMATIC_CSA, "enc_schematic_e"), (EXTRACTED_CSA, "enc_e")])
def test_noise_of_white_density(tmp_path, netlist, name):
    (tmp_path / "cells.spice").write_text(netlist)
    pulse_file(tmp_path / "pulse.txt")
    frequency = np.linspace(1, 1e7 + 1, 1001)
    write(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 100e-9)})
    enc = 100e-9 * math.sqrt(1e7) / 5e12 / 1.602176634e-19
    figures = post.noise(tmp_path)
    assert figures[name] == pytest.approx(enc, rel=2e-3)
    # 999 Hz of the 10 MHz lie below 1 kHz
    assert figures["enc_low_pct"] == pytest.approx(999 / 1e7 * 100, rel=1e-3)
    assert figures[name.replace("enc", "enc_above_1k")] == pytest.approx(enc * math.sqrt(1 - 999 / 1e7), rel=2e-3)


def test_noise_of_a_low_frequency_spectrum(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CSA)
    pulse_file(tmp_path / "pulse.txt")
    frequency = np.logspace(0, 8, 161)
    # 1/f power up to 1 kHz, then nothing: every decade below carries a third
    density = np.where(frequency <= 1e3, 100e-9 / np.sqrt(frequency), 1e-15)
    write(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": density})
    figures = post.noise(tmp_path)
    assert figures["enc_low_pct"] > 98
    assert figures["enc_above_1k_e"] == pytest.approx(figures["enc_e"] * math.sqrt(1 - figures["enc_low_pct"] / 100), rel=1e-6)


def test_a_missing_cell_netlist_is_an_error(tmp_path):
    with pytest.raises(post.MeasureError, match="cell netlist"):
        post.extracted(tmp_path)


def test_a_netlist_without_the_csa_is_an_error(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CSA.replace("csa", "other"))
    with pytest.raises(post.MeasureError, match="no subcircuit"):
        post.extracted(tmp_path)


@pytest.mark.parametrize("worst", [0, -1])
def test_supply_takes_the_worst_frequency(tmp_path, worst):
    pulse_file(tmp_path / "pulse.txt")
    frequency = np.logspace(5, math.log10(5e6), 9)
    response = np.full(9, 1e-3) + 0j
    response[worst] = 5e-3
    vdd = np.full(9, 1.0) + 0j
    write(tmp_path / "supply.txt", {"frequency": frequency, "slow": response.real, "slow ": response.imag,
                                    "vdd": vdd.real, "vdd ": vdd.imag})
    # complex columns repeat their name: rewrite the header
    text = (tmp_path / "supply.txt").read_text().split("\n", 1)
    (tmp_path / "supply.txt").write_text("frequency slow slow vdd vdd\n" + text[1])
    figures = post.supply(tmp_path)
    # 5e-3 of 10 mV is 50 uV, over 5 mV/fC
    assert figures["psr_fc"] == pytest.approx(0.01, rel=2e-3)
    assert figures["psr_worst_hz"] == pytest.approx(frequency[worst])


FIRE, CYCLE = 4.2e-6, 100e-9


def inj_column(time, cycle_index, set_bit):
    return np.where(set_bit & (time >= FIRE + cycle_index * CYCLE), 1.2, 0.0)


def make_testmode_files(folder, gains, charge=10e-15, suffix="10fc", por=0.0):
    """Detector record and the three pattern records, with the injections scaled by gains.

    gains holds the first injection and the second ones of 11000000 and 10100000, each against the
    detector's peak. Every record ends with a larger bump well after the pulses, as park rising
    at the end of the tail would give.
    """
    time = grid(8e-6, FIRE)
    height = 5e12 * charge
    bump = shaped(time, FIRE + 3e-6, 2 * height)
    write(folder / f"detector_{suffix}.txt", {"time": time, "slow": 0.4 + shaped(time, FIRE, height),
                                              "idet": detector(time, FIRE, charge), "por": np.zeros_like(time)})
    first = shaped(time, FIRE, gains[0] * height)
    seconds = {"10000000": 0, "11000000": shaped(time, FIRE + CYCLE, gains[1] * height),
               "10100000": shaped(time, FIRE + 2 * CYCLE, gains[2] * height)}
    for pattern, second in seconds.items():
        columns = {"time": time, "slow": 0.4 + first + second + bump}
        for bit, value in enumerate(pattern):
            columns[f"inj{bit}"] = inj_column(time, bit, value == "1")
        columns["vdd"] = np.full_like(time, 1.2)
        columns["por"] = np.full_like(time, por)
        write(folder / f"pattern_{pattern}_{suffix}.txt", columns)


def test_testmode_reads_each_injection(tmp_path):
    make_testmode_files(tmp_path, (1.01, 0.98, 1.005))
    figures = post.testmode(tmp_path)
    assert figures["error_single_10fc_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["error_second_11000000_10fc_pct"] == pytest.approx(-2.0, abs=0.05)
    assert figures["error_second_10100000_10fc_pct"] == pytest.approx(0.5, abs=0.05)
    assert figures["error_pct"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("gains, worst", [((0.97, 1.01, 1.0), 3.0), ((1.01, 0.97, 1.0), 3.0),
                                          ((1.0, 1.01, 1.04), 4.0), ((1.04, 1.0, 1.01), 4.0)])
def test_testmode_takes_the_worst_injection(tmp_path, gains, worst):
    make_testmode_files(tmp_path, gains)
    assert post.testmode(tmp_path)["error_pct"] == pytest.approx(worst, abs=0.05)


def test_testmode_takes_the_worst_charge(tmp_path):
    make_testmode_files(tmp_path, (1.0, 1.01, 1.0), charge=10e-15, suffix="10fc")
    make_testmode_files(tmp_path, (1.0, 1.0, 0.975), charge=40e-15, suffix="40fc")
    figures = post.testmode(tmp_path)
    assert figures["error_second_10100000_40fc_pct"] == pytest.approx(-2.5, abs=0.05)
    assert figures["error_pct"] == pytest.approx(2.5, abs=0.05)


def test_testmode_needs_every_pattern(tmp_path):
    make_testmode_files(tmp_path, (1.0, 1.0, 1.0))
    (tmp_path / "pattern_10100000_10fc.txt").unlink()
    with pytest.raises(post.MeasureError, match="missing"):
        post.testmode(tmp_path)


def test_testmode_refuses_a_record_of_another_pattern(tmp_path):
    make_testmode_files(tmp_path, (1.0, 1.0, 1.0))
    (tmp_path / "pattern_11000000_10fc.txt").write_text((tmp_path / "pattern_10000000_10fc.txt").read_text())
    with pytest.raises(post.MeasureError, match="inj1 rises 0 times"):
        post.testmode(tmp_path)


def test_testmode_refuses_swapped_bits(tmp_path):
    make_testmode_files(tmp_path, (1.0, 1.0, 1.0))
    path = tmp_path / "pattern_11000000_10fc.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("inj0 inj1", "inj1 inj0")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasureError, match="in order"):
        post.testmode(tmp_path)


def test_testmode_refuses_por_during_a_pattern(tmp_path):
    make_testmode_files(tmp_path, (1.0, 1.0, 1.0), por=1.2)
    with pytest.raises(post.MeasureError, match="POR"):
        post.testmode(tmp_path)


def test_testmode_refuses_a_garbled_record(tmp_path):
    make_testmode_files(tmp_path, (1.0, 1.0, 1.0))
    path = tmp_path / "pattern_10100000_10fc.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(post.MeasureError, match="unreadable"):
        post.testmode(tmp_path)


def test_power_of_a_steady_current(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    current = 2e-3 + np.where(time < 5e-6, 1e-3, 0)
    write(tmp_path / "power.txt", {"time": time, "vdd": np.full_like(time, 1.2), "idd": current})
    assert post.power(tmp_path)["power_mw"] == pytest.approx(2.4, rel=1e-3)


def startup_columns(time, offsets=None, release=100e-6):
    """Settled start-up record whose top plates sit on VPARK after POR releases, less offsets.

    Before the release every top plate sits 0.3 V off, which the park figure must leave out.
    """
    columns = {"time": time, "ib_diff": 10e-6 * (1 - np.exp(-time / 2e-6)),
               "ib_fast": 10e-6 * (1 - np.exp(-time / 2e-6)), "csa_out": 0.5 + 0.3 * np.exp(-time / 20e-6)}
    vpark = 0.55 * (1 - np.exp(-time / 5e-6))
    columns["por"] = np.where(time < release, 1.2, 0.0)
    columns["vpark"] = vpark
    for unit in range(8):
        columns[f"top{unit}"] = vpark + np.where(time < release, 0.3, (offsets or {}).get(unit, 0.0))
    return columns


@pytest.mark.parametrize("slow_current", ["ib_diff", "ib_fast"])
def test_startup_takes_the_slowest_current(tmp_path, slow_current):
    time = np.linspace(0, 2e-3, 200001)
    columns = startup_columns(time)
    columns[slow_current] = 10e-6 * (1 - np.exp(-time / 8e-6))
    write(tmp_path / "startup.txt", columns)
    figures = post.startup(tmp_path)
    assert figures["bias_us"] == pytest.approx(8 * math.log(20), rel=2e-3)
    assert figures["csa_us"] == pytest.approx(20 * math.log(30), rel=2e-3)
    assert figures["park_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("offsets, worst", [({0: 4e-3, 7: -1e-3}, 4), ({0: 1e-3, 7: -4e-3}, 4), ({3: 2.5e-3}, 2.5)])
def test_startup_takes_the_worst_top_plate(tmp_path, offsets, worst):
    time = np.linspace(0, 2e-3, 20001)
    write(tmp_path / "startup.txt", startup_columns(time, offsets))
    assert post.startup(tmp_path)["park_error_mv"] == pytest.approx(worst, rel=1e-6)


def test_startup_needs_por_released(tmp_path):
    time = np.linspace(0, 2e-3, 20001)
    write(tmp_path / "startup.txt", startup_columns(time, release=3e-3))
    with pytest.raises(post.MeasureError, match="POR never releases"):
        post.startup(tmp_path)


def test_startup_needs_every_top_plate(tmp_path):
    time = np.linspace(0, 2e-3, 20001)
    columns = startup_columns(time)
    del columns["top5"]
    write(tmp_path / "startup.txt", columns)
    with pytest.raises(post.MeasureError, match="seven|7 top-plate"):
        post.startup(tmp_path)


def test_loop_reads_margin_and_gain(tmp_path):
    frequency = np.logspace(0, 10, 2001)
    s = 2j * np.pi * frequency
    loop_gain = 1e5 * math.sqrt(2) / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e6)))
    write(tmp_path / "loop.txt", {"frequency": frequency, "a": loop_gain.real, "b": loop_gain.imag})
    text = (tmp_path / "loop.txt").read_text().split("\n", 1)
    (tmp_path / "loop.txt").write_text("frequency loop_gain loop_gain\n" + text[1])
    figures = post.BENCHES["loop_csa"](tmp_path)
    assert figures["pm_deg"] == pytest.approx(45, abs=0.2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1e5 * math.sqrt(2) / math.hypot(1, 1e4)), abs=0.05)


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_every_bench_fails_on_an_empty_folder(tmp_path, bench, capsys):
    assert post.main([bench, str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_no_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["pulse"])


def test_plot_of_an_empty_folder_fails(tmp_path, capsys):
    from pudex import plots
    assert plots.main(["pulses", str(tmp_path / "out.png"), "--folder", str(tmp_path), "--title", "none"]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_of_a_missing_model_record_fails(tmp_path, capsys):
    from pudex import plots
    assert plots.main(["enc", str(tmp_path / "out.png"), "--record", str(tmp_path / "none.csv"),
                       "--title", "none"]) == 1
    assert "missing model record" in capsys.readouterr().err


SUMMARY = """onoise_total = 5.0e-04
onoise_total_n.xtb.xdut.xcsa.xm5.nsg13_lv_nmos = 4.0e-04
onoise_total_n.xtb.xdut.xcsa.xm5.nsg13_lv_nmos_flicker = 3.9e-04
onoise_total_n.xtb.xdut.xcsa.xm5.nsg13_lv_nmos_idid = 0.8e-04
onoise_total_n.xtb.xdut.xslow.xdiff_net.xr0.nr1 = 3.0e-04
onoise_total_n.xtb.xdut.xslow.xdiff_net.xr0.nr1_body thermal noise = 3.0e-04
inoise_total = 1.0e-06
"""


def test_noise_by_device_in_electrons(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    (tmp_path / "devices.txt").write_text(SUMMARY)
    figures = post.noise_devices(tmp_path)
    per_electron = 5e12 * 1.602176634e-19
    assert figures["enc_total_e"] == pytest.approx(5e-4 / per_electron, rel=2e-3)
    assert figures["enc_xcsa.xm5_e"] == pytest.approx(4e-4 / per_electron, rel=2e-3)
    assert figures["enc_xslow.xdiff_net.xr0_e"] == pytest.approx(3e-4 / per_electron, rel=2e-3)
    assert figures["enc_group_csa_e"] == pytest.approx(4e-4 / per_electron, rel=2e-3)
    assert figures["enc_group_pzc_differentiator_network_e"] == pytest.approx(3e-4 / per_electron, rel=2e-3)
    assert figures["enc_group_shaper_amplifiers_e"] == 0
    assert devices_in_order(figures) == ["enc_xcsa.xm5_e", "enc_xslow.xdiff_net.xr0_e"]


def devices_in_order(figures):
    return [name for name in figures if name != "enc_total_e" and not name.startswith("enc_group_")]


def test_noise_groups_add_in_power(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    both = SUMMARY.replace("xslow.xdiff_net.xr0", "xcsa_filter.xrf1")
    (tmp_path / "devices.txt").write_text(both)
    figures = post.noise_devices(tmp_path)
    assert figures["enc_group_csa_e"] == pytest.approx(5e-4 / (5e12 * 1.602176634e-19), rel=2e-3)


def test_a_device_outside_every_noise_group_is_an_error(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    (tmp_path / "devices.txt").write_text(SUMMARY.replace("xslow.xdiff_net.xr0", "xslow.xstray.xr0"))
    with pytest.raises(post.MeasureError, match="no noise group"):
        post.noise_devices(tmp_path)


@pytest.mark.parametrize("name, path", [
    ("n.xtb.xdut.xcsa.xm5.nsg13_lv_nmos", "xtb.xdut.xcsa.xm5"),
    ("n.xtb.xdut.xslow.xdiff_net.xr0.nr1", "xtb.xdut.xslow.xdiff_net.xr0"),
    ("r.xtb.xdut.xslow.xref.xcr4.r1", "xtb.xdut.xslow.xref.xcr4"),
    ("r.xidle.rinj0", "xidle.rinj0"),
    ("rsupply", "rsupply")])
def test_device_paths_of_a_noise_summary(name, path):
    assert post.device_path(name) == path


def test_bench_devices_form_their_own_group():
    assert post.noise_group("rsupply") == "bench"
    assert post.noise_group("xtb.xdut.xslow.xbt2_amp.xmn1") == "shaper_amplifiers"
    assert post.noise_group("xtb.xdut.xcsa_filter.xrf2") == "csa"


def test_noise_by_device_ranks_in_either_order(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    swapped = SUMMARY.replace("xm5.nsg13_lv_nmos = 4.0e-04", "xm5.nsg13_lv_nmos = 3.0e-04")
    swapped = swapped.replace("xr0.nr1 = 3.0e-04", "xr0.nr1 = 4.0e-04")
    (tmp_path / "devices.txt").write_text(swapped)
    assert devices_in_order(post.noise_devices(tmp_path)) == ["enc_xslow.xdiff_net.xr0_e", "enc_xcsa.xm5_e"]


def test_noise_by_device_must_add_up(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    (tmp_path / "devices.txt").write_text(SUMMARY.replace("onoise_total = 5.0e-04", "onoise_total = 1.0e-03"))
    with pytest.raises(post.MeasureError, match="adds up"):
        post.noise_devices(tmp_path)


@pytest.mark.parametrize("text", ["", "onoise_total = 5e-4\nonoise_total_n.x.m1 = nan\n", "onoise_total 5e-4\n",
                                  "inoise_total = 1e-6\n"])
def test_noise_by_device_refuses_garbled_summaries(tmp_path, text):
    pulse_file(tmp_path / "pulse.txt")
    (tmp_path / "devices.txt").write_text(text)
    with pytest.raises(post.MeasureError):
        post.noise_devices(tmp_path)


def test_noise_by_device_needs_its_summary(tmp_path):
    pulse_file(tmp_path / "pulse.txt")
    with pytest.raises(post.MeasureError, match="missing"):
        post.noise_devices(tmp_path)


def overload_files(folder, soon_gain=0.9, fast_offset=5e-3, order=("csa", "diff")):
    """Clean 40 fC pulse, then 700 fC at 2 us and 40 fC at 102 us and 1002 us.

    The stage named first in order recovers with tau = 10 us, the other with 3 us.
    """
    pulse_file(folder / "clean.txt")
    starts = [2e-6, 102e-6, 1002e-6]
    time = np.unique(np.round(np.concatenate([np.arange(0, 1.01e-3, 200e-9)] + [grid(start + 5e-6, start)[grid(start + 5e-6, start) >= start - 1e-6] for start in starts]
                                    + [np.arange(starts[0], starts[1], 10e-9)]), 13))
    idet = detector(time, starts[0], 700e-15) + detector(time, starts[1], 40e-15) + detector(time, starts[2], 40e-15)
    after = np.clip(time - starts[0], 0, None)
    big = (time >= starts[0]) & (time < starts[1])
    columns = {"time": time}
    for stage, tau in zip(order, (10e-6, 3e-6)):
        columns[stage] = 0.6 - np.where(big, np.exp(-after / tau), 0)
    columns["bt1"] = 0.6 + 0 * time
    columns["slow"] = 0.4 + shaped(time, starts[1], soon_gain * 0.2) + shaped(time, starts[2], 0.2)
    columns["fast"] = 0.6 + np.where(big, fast_offset, 0) + shaped(time, starts[1], 0.04, tau=7.5e-9) + shaped(time, starts[2], 0.04, tau=7.5e-9)
    columns["idet"] = idet
    columns["por"] = 0 * time
    write(folder / "overload.txt", columns)


def test_overload_recovery_and_peaks(tmp_path):
    overload_files(tmp_path)
    figures = post.overload(tmp_path)
    assert figures["recovery_csa_us"] == pytest.approx(10 * math.log(1000), abs=0.05)
    assert figures["recovery_diff_us"] == pytest.approx(3 * math.log(1000), abs=0.05)
    assert figures["recovery_bt1_us"] == 0
    assert figures["unrecovered_fast_mv"] == pytest.approx(5, rel=1e-6)
    assert "recovery_fast_us" not in figures
    assert figures["slow_soon_error_pct"] == pytest.approx(-10, abs=0.05)
    assert figures["slow_late_error_pct"] == pytest.approx(0, abs=0.05)
    # the fast pulse at 100 us starts on the 5 mV that is left
    assert figures["fast_soon_error_pct"] == pytest.approx(-12.5, abs=0.05)
    assert figures["soon_after_us"] == pytest.approx(100, abs=0.01)
    assert figures["late_after_us"] == pytest.approx(1000, abs=0.01)


def test_overload_recovery_in_the_other_order(tmp_path):
    overload_files(tmp_path, order=("diff", "csa"))
    figures = post.overload(tmp_path)
    assert figures["recovery_diff_us"] == pytest.approx(10 * math.log(1000), abs=0.05)
    assert figures["recovery_csa_us"] == pytest.approx(3 * math.log(1000), abs=0.05)


def test_overload_needs_three_pulses(tmp_path):
    overload_files(tmp_path)
    table = np.loadtxt(tmp_path / "overload.txt", skiprows=1)
    names = (tmp_path / "overload.txt").read_text().split("\n", 1)[0].split()
    keep = table[:, 0] < 500e-6
    write(tmp_path / "overload.txt", {name: table[keep, index] for index, name in enumerate(names)})
    with pytest.raises(post.MeasureError, match="three expected"):
        post.overload(tmp_path)


def test_overload_needs_its_records(tmp_path):
    pulse_file(tmp_path / "clean.txt")
    with pytest.raises(post.MeasureError, match="missing"):
        post.overload(tmp_path)

def feedback_file(path, admittance, frequency=None):
    frequency = np.logspace(0, 6, 61) if frequency is None else frequency
    value = admittance(frequency)
    write(path, {"frequency": frequency, "a": np.real(value), "b": np.imag(value)})
    text = path.read_text().split("\n", 1)
    path.write_text("frequency admittance admittance\n" + text[1])


def test_feedback_reads_resistance_and_capacitance(tmp_path):
    # channel conductance rising above 10 kHz, as the gate-induced part does
    feedback_file(tmp_path / "feedback.txt",
                  lambda f: (1 + (f / 1e4) ** 2) / 30e6 + 2j * np.pi * f * 500e-15)
    figures = post.feedback(tmp_path)
    assert figures["rf_mohm"] == pytest.approx(30, rel=1e-3)
    assert figures["cf_ff"] == pytest.approx(500, rel=1e-3)


@pytest.mark.parametrize("sign", [(-1, 1), (1, -1)])
def test_feedback_refuses_a_swapped_sign(tmp_path, sign):
    feedback_file(tmp_path / "feedback.txt",
                  lambda f: sign[0] / 30e6 + sign[1] * 2j * np.pi * f * 500e-15)
    with pytest.raises(post.MeasureError, match="positive"):
        post.feedback(tmp_path)


def test_feedback_needs_the_low_frequency(tmp_path):
    feedback_file(tmp_path / "feedback.txt", lambda f: 1 / 30e6 + 2j * np.pi * f * 500e-15,
                  frequency=np.logspace(2, 6, 41))
    with pytest.raises(post.MeasureError, match="span"):
        post.feedback(tmp_path)


def test_feedback_refuses_a_real_admittance(tmp_path):
    frequency = np.logspace(0, 6, 61)
    write(tmp_path / "feedback.txt", {"frequency": frequency, "admittance": np.full_like(frequency, 1 / 30e6)})
    with pytest.raises(post.MeasureError, match="not complex"):
        post.feedback(tmp_path)
