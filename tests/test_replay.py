import json
import pathlib
import sys

import numpy as np
import pytest

from nosphase import bridge, decode, model

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import conversion  # noqa: E402
from test_conversion import PERIODS, VDD, logic_table  # noqa: E402

SETTLING = 32
COUNTED = 128
X = 1.1


def own_run(directory):
    """The model's own run: counted bits, window samples and every bit from reset."""
    bits, samples = model.run(model.ideal_parameters(X), directory)
    _, recorded = model.parse_log((directory / "model.log").read_text())
    return bits, samples, recorded[:, 1].astype(int)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return own_run(tmp_path_factory.mktemp("own"))


# the model replaying a sequence

def test_own_bits_replay_to_the_same_charge(reference, tmp_path):
    bits, samples, sequence = reference
    assert sequence.size == SETTLING + COUNTED
    replayed_bits, replayed = model.run(model.ideal_parameters(X), tmp_path, replay=sequence)
    assert np.array_equal(replayed_bits, bits)
    assert np.array_equal(replayed, samples)
    assert model.replay_difference_deg(bits, replayed, samples) == 0.0


@pytest.mark.parametrize("flipped", [0, 1])
def test_one_flipped_bit_moves_the_charge_by_one_step(reference, tmp_path, flipped):
    bits, samples, sequence = reference
    index = SETTLING + np.nonzero(bits == flipped)[0][20]
    changed = sequence.copy()
    changed[index] = 1 - flipped
    _, replayed = model.run(model.ideal_parameters(X), tmp_path, replay=changed)

    # the first integrator ends one step apart, the difference of the two selections' steps
    step0, step1 = decode.step_fit(bits, samples)
    moved = (replayed[-1] - replayed[0]) - (samples[-1] - samples[0])
    assert moved == pytest.approx((step1 - step0) if flipped == 0 else (step0 - step1), rel=1e-3)

    # counted against the unchanged bits, an extra phi1 period reads as a share lower by 1/128
    average = decode.state_corrected_average(bits, samples)
    share = -1 / COUNTED if flipped == 0 else 1 / COUNTED
    expected = bridge.phase_from_mu(average + share) - bridge.phase_from_mu(average)
    difference = model.replay_difference_deg(bits, replayed, samples)
    assert difference == pytest.approx(expected, rel=0.03)
    assert 0.3 < abs(difference) < 0.7
    assert model.replay_difference_deg(bits, samples, replayed) == pytest.approx(-difference, rel=1e-9)


def test_replay_difference_of_known_samples():
    # the model's charge a period 0.5 mV of Cint above the transistors' under either selection
    generator = np.random.default_rng(5)
    bits = generator.integers(0, 2, COUNTED)
    steps = np.where(bits == 1, 0.16, -0.20)
    transistors = np.concatenate([[0.05], 0.05 + np.cumsum(steps)])
    higher = np.concatenate([[0.05], 0.05 + np.cumsum(steps + 0.5e-3)])
    average = decode.state_corrected_average(bits, transistors)
    expected = bridge.phase_from_mu(average + 0.5e-3 / (-0.20 - 0.16)) - bridge.phase_from_mu(average)
    assert model.replay_difference_deg(bits, higher, transistors) == pytest.approx(expected, rel=1e-6)
    assert model.replay_difference_deg(bits, transistors, higher) == pytest.approx(-expected, rel=1e-6)
    assert 0.05 < expected < 0.1


def test_bad_sequences_fail_before_the_run(tmp_path):
    parameters = model.ideal_parameters(X)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        model.run(parameters, tmp_path, replay=[0, 1, 2] * 60)
    with pytest.raises(ValueError, match="has 100 bits, the run needs 160"):
        model.run(parameters, tmp_path, replay=[0, 1] * 50)
    with pytest.raises(ValueError, match="non-empty sequence"):
        model.run(parameters, tmp_path, replay=np.zeros((160, 2), dtype=int))
    assert not (tmp_path / "model.replay").exists()


def test_missing_replay_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "write_replay", lambda path, bits: None)
    with pytest.raises(RuntimeError, match="can't open the replay file model.replay"):
        model.run(model.ideal_parameters(X), tmp_path, replay=[0, 1] * 80)


@pytest.mark.parametrize("text, message", [
    ("0\n2\n" + "1\n" * 158, "line 2 of model.replay is not a single 0 or 1"),
    ("0\n1 0\n" + "1\n" * 158, "line 2 of model.replay is not a single 0 or 1"),
    ("0\n\n" + "1\n" * 158, "line 2 of model.replay is not a single 0 or 1"),
    ("0\n1\n" * 40, "model.replay holds 80 bits, the run needs 160"),
])
def test_garbled_replay_file_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(model, "write_replay", lambda path, bits: pathlib.Path(path).write_text(text))
    with pytest.raises(RuntimeError, match=message):
        model.run(model.ideal_parameters(X), tmp_path, replay=[0, 1] * 80)


def test_a_replay_the_model_did_not_follow_fails(tmp_path, monkeypatch):
    # the file holds the opposite of what the run was asked to replay
    monkeypatch.setattr(model, "write_replay",
                        lambda path, bits: pathlib.Path(path).write_text("".join(f"{1 - bit}\n" for bit in bits)))
    with pytest.raises(RuntimeError, match="the model's bit 0 is 1, the replay asks for 0"):
        model.run(model.ideal_parameters(X), tmp_path, replay=[0, 1] * 80)


# the conversion bench's side

def test_transistor_selection_takes_every_bit_from_the_start():
    generator = np.random.default_rng(7)
    bits = generator.integers(0, 2, PERIODS)
    samples = np.cumsum(generator.normal(size=PERIODS))
    table = logic_table(bits, samples)
    sequence, window = conversion.transistor_selection(table, VDD, 0.0)
    assert list(sequence) == list(bits[:SETTLING + COUNTED])
    assert window == pytest.approx(samples[SETTLING:SETTLING + COUNTED + 1], abs=1e-3)

    # a later start drops the bits before it
    later, _ = conversion.transistor_selection(table, VDD, 1.5 * conversion.PERIOD)
    assert list(later) == list(bits[1:SETTLING + COUNTED + 1])
    with pytest.raises(RuntimeError, match="only"):
        conversion.transistor_selection(table, VDD, 10 * conversion.PERIOD)


def test_selection_file_round_trip(tmp_path):
    bits = np.tile([0, 1, 1, 0], 40)
    samples = np.linspace(-0.1, 0.1, COUNTED + 1)
    path = tmp_path / conversion.SELECTION
    conversion.save_selection(path, bits, samples)
    read_bits, read_samples = conversion.read_selection(path)
    assert np.array_equal(read_bits, bits)
    assert np.array_equal(read_samples, samples)


@pytest.mark.parametrize("record, message", [
    (None, "not readable"),
    ("{", "not readable"),
    (json.dumps({"bits": [0, 1] * 80}), "not readable"),
    (json.dumps({"bits": [0, 1] * 79, "samples": [0.0] * 129}), "does not hold 160 bits"),
    (json.dumps({"bits": [0, 2] * 80, "samples": [0.0] * 129}), "does not hold 160 bits"),
    (json.dumps({"bits": [0, 1] * 80, "samples": [0.0] * 128}), "does not hold 129 integrator samples"),
    (json.dumps({"bits": [0, 1] * 80, "samples": [0.0] * 128 + ["x"]}), "not readable"),
])
def test_bad_selection_file_fails(tmp_path, record, message):
    path = tmp_path / conversion.SELECTION
    if record is not None:
        path.write_text(record)
    with pytest.raises(RuntimeError, match=message):
        conversion.read_selection(path)


def test_replay_agreement_of_the_model_against_itself(reference, tmp_path):
    bits, samples, sequence = reference
    conversion.save_selection(tmp_path / conversion.SELECTION, sequence, samples)
    figures = conversion.replay_agreement(model.ideal_parameters(X), tmp_path)
    assert figures == {"agreement_replay_deg": 0.0}

    # transistors that gain a tenth of a step over the window, evenly in every period
    step0, step1 = decode.step_fit(bits, samples)
    moved = samples + 0.1 * (step0 - step1) * np.arange(COUNTED + 1) / COUNTED
    conversion.save_selection(tmp_path / conversion.SELECTION, sequence, moved)
    average = decode.state_corrected_average(bits, samples)
    expected = abs(bridge.phase_from_mu(average) - bridge.phase_from_mu(average + 0.1 / COUNTED))
    assert conversion.replay_agreement(model.ideal_parameters(X), tmp_path)["agreement_replay_deg"] == pytest.approx(
        expected, rel=1e-6)
