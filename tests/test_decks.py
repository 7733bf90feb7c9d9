# ---------------------------------------------------------------------------
# test_decks.py: deck runner and its row reader
# ---------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import decks  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The resistor divider case as a bench, and an empty header."""
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copyfile(os.path.join(CASES, "resistor_divider.sp"), benches / "divider.sp")
    monkeypatch.setattr(decks, "BENCHES", str(benches))
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    return tmp_path, str(header)


# ---- runs -----------------------------------------------------------------

def test_known_divider(bench):
    folder, header = bench
    output = decks.run_deck("divider", folder, header, values={"supply": 1.8, "upper": 3000.0, "lower": 1000.0})
    (half, current), = decks.rows(output, "divider", 1, 2)
    assert half == pytest.approx(0.45, rel=1e-6)
    assert current == pytest.approx(1.8 / 4000, rel=1e-6)


def test_values_in_their_order(bench):
    folder, header = bench
    output = decks.run_deck("divider", folder, header, values={"supply": 1.8, "upper": 1000.0, "lower": 3000.0})
    (half, _), = decks.rows(output, "divider", 1, 2)
    assert half == pytest.approx(1.35, rel=1e-6)


def test_missing_deck_fails(bench):
    folder, header = bench
    with pytest.raises(decks.DeckError, match="no deck"):
        decks.run_deck("absent", folder, header)


def test_missing_header_fails(bench):
    folder, _ = bench
    with pytest.raises(decks.DeckError, match="no header"):
        decks.run_deck("divider", folder, str(folder / "absent.spice"))


def test_missing_value_fails(bench):
    folder, header = bench
    with pytest.raises(decks.DeckError):
        decks.run_deck("divider", folder, header, values={"supply": 1.8, "upper": 1000.0})


def test_inputs_copied_and_cpu_kept(bench):
    folder, header = bench
    data = folder / "column.raw"
    data.write_bytes(b"\x00\x01binary")
    decks.run_deck("divider", folder, header, values={"supply": 1.8, "upper": 3000.0, "lower": 1000.0},
                   tag="with_input", inputs=[str(data)])
    assert (folder / "with_input" / "column.raw").read_bytes() == b"\x00\x01binary"
    assert decks.CPU_SECONDS[str(folder / "with_input")] > 0


def test_output_kept_in_run_folder(bench):
    folder, header = bench
    output = decks.run_deck("divider", folder, header, values={"supply": 1.8, "upper": 3000.0, "lower": 1000.0},
                            tag="kept")
    kept = (folder / "kept" / "divider.stdout").read_text()
    assert kept and kept in output
    assert (folder / "kept" / "divider.stderr").exists()


def test_missing_input_fails(bench):
    folder, header = bench
    with pytest.raises(decks.DeckError, match="no input"):
        decks.run_deck("divider", folder, header, values={"supply": 1.8, "upper": 3000.0, "lower": 1000.0},
                       inputs=[str(folder / "absent.raw")])


def test_bad_value_refused():
    with pytest.raises(decks.DeckError):
        decks.value_lines({"upper": float("nan")})
    with pytest.raises(decks.DeckError):
        decks.value_lines({"Upper Value": 1.0})


# ---- rows -----------------------------------------------------------------

def test_rows_count_and_width():
    output = "x\nfilter 1 2 3\nfilter 4 5 6\n"
    assert decks.rows(output, "filter", 2, 3).tolist() == [[1, 2, 3], [4, 5, 6]]
    with pytest.raises(decks.DeckError, match="rows"):
        decks.rows(output, "filter", 3, 3)
    with pytest.raises(decks.DeckError, match="numbers"):
        decks.rows(output, "filter", 2, 2)


def test_rows_garbled_fails():
    with pytest.raises(decks.DeckError, match="garbled"):
        decks.rows("filter 1 two 3\n", "filter", 1, 3)
    with pytest.raises(decks.DeckError, match="NaN"):
        decks.rows("filter 1 nan 3\n", "filter", 1, 3)
