import pytest

from pudex import merge

CASE = "tests/cases/extracted_fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_value_suffixes():
    assert merge.value("95f") == pytest.approx(95e-15)
    assert merge.value("0.1005p") == pytest.approx(0.1005e-12)
    assert merge.value("2meg") == pytest.approx(2e6)
    assert merge.value("0.88u") == pytest.approx(0.88e-6)
    assert merge.value("3") == 3


def test_fingers_merge_with_sides_kept_apart():
    text, fingers, count = merge.merge(open(CASE).read())
    assert (fingers, count) == (5, 2)
    nmos, pmos = devices(text)
    assert nmos[1:6] == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    values = params(nmos)
    assert float(values["m"]) == 4
    # drain Y: fingers 0 and 2 give ad 10f, fingers 1 and 3 give their as of 30f
    assert float(values["ad"]) == pytest.approx(20e-15)
    assert float(values["as"]) == pytest.approx(30e-15)
    assert float(values["pd"]) == pytest.approx(2e-6)
    assert float(values["ps"]) == pytest.approx(3e-6)
    assert values["w"] == "1u" and values["l"] == "0.13u"
    assert float(params(pmos)["m"]) == 1
    assert float(params(pmos)["ad"]) == pytest.approx(1e-12)
    assert float(params(pmos)["as"]) == pytest.approx(2e-12)


def test_other_lines_kept():
    text, _, _ = merge.merge(open(CASE).read())
    assert "X5 A Y cap_cmim l=5u w=5u" in text
    assert "Cw0 A VSS 1.5f" in text and "Cw1 Y VSS 2e-15" in text
    assert text.count(".subckt cell") == 1 and ".ends cell" in text


def test_another_gate_or_size_is_not_merged():
    text = open(CASE).read().replace("X3 VSS A Y VSS sg13_lv_nmos ad=20f pd=2u as=30f ps=3u w=1u",
                                     "X3 VSS A Y VSS sg13_lv_nmos ad=20f pd=2u as=30f ps=3u w=2u")
    _, fingers, count = merge.merge(text)
    assert (fingers, count) == (5, 3)


def test_garbled_inputs_fail(tmp_path):
    text = open(CASE).read()
    with pytest.raises(merge.MergeError):
        merge.merge(text.replace("+ pre_layout=0", "+ pre_layout"))
    with pytest.raises(merge.MergeError):
        merge.merge(text.replace("ad=1p", "ad=one"))
    with pytest.raises(merge.MergeError):
        merge.merge(text.replace(".subckt cell VDD VSS A Y", ""))
    with pytest.raises(merge.MergeError):
        merge.merge(text + ".subckt other A\n.ends other\n")
    assert merge.main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\nCw0 A 0 1f\n.ends cell\n")
    assert merge.main(["merge", str(empty), str(tmp_path / "out.spice")]) == 1


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge.main(["merge", CASE, str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* merged from extracted_fingers.spice by pudex.merge: 5 fingers, 2 devices")
    assert len(devices(text)) == 2
