# ------------------------------------------------------------------------------------------
# test_model_chain.py   model chain read through pt_ctrl, per-head estimates
# ------------------------------------------------------------------------------------------
import tomllib

import pytest

from pertherm import model_chain
from pertherm.chain import ChainError
from pertherm.model_chain import Conversion
from pertherm.model_fit import ROOT
from synth import frame_bits

LIMITS = ROOT / "signoff" / "pertherm.limits.toml"


def locked_max(figure: str) -> float:
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["figure"] == figure and not row.get("stretch", False)]
    assert len(rows) == 1, f"{len(rows)} locked rows of {figure}"
    return float(rows[0]["max"])


@pytest.fixture(scope="module")
def readout(tmp_path_factory):
    return model_chain.measure(tmp_path_factory.mktemp("model_chain"))


# ---- The run ----

def test_one_stream_a_conversion(readout):
    heads = model_chain.HEADS
    assert len(readout.conversions) == 2 * (2 + len(model_chain.SPREADS))
    assert len(readout.frames) == len(readout.conversions)
    assert all(len(decoded) == heads for decoded in readout.frames)
    assert len(readout.estimates) == 2 * len(model_chain.SPREADS) * heads


def test_head_n_minus_1_comes_first(readout):
    for decoded in readout.frames:
        assert [entry.head for entry in decoded] == list(reversed(range(model_chain.HEADS)))


def test_each_frame_is_its_own_heads(readout):
    for conv, decoded in zip(readout.conversions, readout.frames):
        if conv.calibration:
            continue
        ratio = {e.head: e.frame.count_t / e.frame.count_r for e in decoded}
        assert sorted(ratio, key=ratio.get) == sorted(ratio, key=lambda k: conv.temps[k])
    for index in {e.conversion for e in readout.estimates}:
        mine = [e for e in readout.estimates if e.conversion == index]
        assert (sorted(mine, key=lambda e: e.estimate_c)
                == sorted(mine, key=lambda e: e.temp_c))


def test_every_estimate_within_the_model_accuracy(readout):
    limit = locked_max("model.err_1v2_c")
    for e in readout.estimates:
        assert abs(e.error) <= limit, e
    assert model_chain.report(readout)[-1] == f"chain_model_err_c = {readout.worst:.4f}"


# ---- The bench's output ----

CONVS = [Conversion(0, (25.0, 100.0)), Conversion(1, (25.0, 100.0))]


def good_output() -> str:
    lines = []
    for conv in CONVS:
        bits = frame_bits(1300, 4100, conv.range_hi, 1) + frame_bits(1200, 4000, conv.range_hi, 1)
        lines.append(f"stream {conv.range_hi} " + "".join(map(str, bits)))
    return "\n".join(lines + [f"done {len(CONVS)}"]) + "\n"


def test_good_output_reads():
    frames = model_chain.read_streams(good_output(), CONVS, 2)
    heads = [[(e.head, e.frame.count_t) for e in decoded] for decoded in frames]
    assert heads == [[(1, 1300), (0, 1200)]] * 2


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("\ndone", "1\ndone", 1), "bits"),
    (lambda text: text.replace("0\n", "\n", 1), "bits"),
    (lambda text: text.replace("0\n", "x\n", 1), "unknown"),
    (lambda text: "VCD info: dumpfile opened\n" + text, "unparsed"),
    (lambda text: text.replace("done 2\n", ""), "no done line"),
    (lambda text: text.replace("done 2", "done 2\ndone 2"), "unparsed"),
    (lambda text: text.split("\n", 1)[1].replace("done 2", "done 1"), "streams"),
    (lambda text: text.replace("stream 1", "stream 0"), "range"),
])
def test_damaged_output_fails(damage, message):
    with pytest.raises(ChainError, match=message):
        model_chain.read_streams(damage(good_output()), CONVS, 2)


@pytest.mark.parametrize("flags, message", [((1, 1, 0), "flagged"), ((1, 0, 1), "flagged"),
                                            ((0, 0, 0), "win_long")])
def test_a_flagged_or_misnamed_frame_fails(flags, message):
    bits = frame_bits(1300, 4100, 0, 1) + frame_bits(1200, 4000, 0, *flags)
    text = "stream 0 " + "".join(map(str, bits)) + "\ndone 1\n"
    with pytest.raises(ChainError, match=message):
        model_chain.read_streams(text, CONVS[:1], 2)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert model_chain.main(["--work", str(tmp_path / "work")]) == 1
    assert "iverilog not found" in capsys.readouterr().err
