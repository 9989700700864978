import re

import pytest

from conftest import CASES
from ilitra import decoder


def log_text():
    return (CASES / "decoder_tt.log").read_text()


def replaced(text, name, value):
    result, count = re.subn(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    return result


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_the_simulated_lines_are_right():
    samples, supply = decoder.read(CASES / "decoder_tt.log")
    assert len(samples) == 56
    assert supply == pytest.approx(1.2)
    assert decoder.wrong_lines(samples, supply) == 0


def test_main_prints_the_count(tmp_path, capsys):
    decoder.main([str(write(tmp_path, log_text()))])
    assert capsys.readouterr().out.strip() == "wrong_lines = 0"


def test_exchanged_first_and_last_lines():
    samples, supply = decoder.read(CASES / "decoder_tt.log")
    swapped = {(8 - line if line in (1, 7) else line, code): volts for (line, code), volts in samples.items()}
    # th1 is then off at codes 1 to 6 and th7 on at codes 1 to 6
    assert decoder.wrong_lines(swapped, supply) == 12


def test_a_code_one_step_early():
    samples, supply = decoder.read(CASES / "decoder_tt.log")
    early = dict(samples)
    early[(4, 3)] = supply
    assert decoder.wrong_lines(early, supply) == 1
    late = dict(samples)
    late[(4, 4)] = 0.0
    assert decoder.wrong_lines(late, supply) == 1


@pytest.mark.parametrize("line, code, fraction, wrong", [
    (3, 5, 0.85, 1), (3, 5, 0.95, 0), (3, 2, 0.15, 1), (3, 2, 0.05, 0),
    (5, 7, 0.55, 1), (5, 0, 0.45, 1),
])
def test_levels_against_ten_and_ninety_percent(line, code, fraction, wrong):
    samples, supply = decoder.read(CASES / "decoder_tt.log")
    samples[(line, code)] = fraction * supply
    assert decoder.wrong_lines(samples, supply) == wrong


def test_the_limits_follow_the_supply():
    samples, _ = decoder.read(CASES / "decoder_tt.log")
    samples[(1, 7)] = 1.0
    assert decoder.wrong_lines(samples, 1.08) == 0
    assert decoder.wrong_lines(samples, 1.2) == 1


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        decoder.read(tmp_path / "run.log")


def test_a_missing_sample_fails(tmp_path):
    text = re.sub(r"^th6_code2\s*=.*\n", "", log_text(), flags=re.M)
    with pytest.raises(decoder.DecoderError):
        decoder.read(write(tmp_path, text))


def test_a_missing_supply_fails(tmp_path):
    text = re.sub(r"^supply_v\s*=.*\n", "", log_text(), flags=re.M)
    with pytest.raises(decoder.DecoderError):
        decoder.read(write(tmp_path, text))


@pytest.mark.parametrize("value", ["nan", "1.2.0", "failed"])
def test_a_garbled_sample_fails(tmp_path, value):
    with pytest.raises(decoder.DecoderError):
        decoder.read(write(tmp_path, replaced(log_text(), "th2_code5", value)))


def test_a_sample_printed_twice_fails(tmp_path):
    with pytest.raises(decoder.DecoderError):
        decoder.read(write(tmp_path, log_text() + "th2_code5 = 1.2\n"))
