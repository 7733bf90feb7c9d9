# ---------------------------------------------------------------------------
# test_chain_figures.py: known answers for the detector bench figures
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import chain_figures  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

OFFSET_PS = [-200, -100, -40, -20, -10, 0, 10, 20, 40, 100, 200]


def figures(tmp_path, offset_ps, charge_fc):
    rows = "".join(f"{o * 1e-12!r} {q * 1e-15!r}\n" for o, q in zip(offset_ps, charge_fc))
    path = tmp_path / "pfdcp_table.txt"
    path.write_text(" offset charge\n" + rows)
    return chain_figures.figures(read_wrdata(str(path)))


# ---- known answers --------------------------------------------------------

def test_linear(tmp_path):
    result = figures(tmp_path, OFFSET_PS, [2 * (o - 13) for o in OFFSET_PS])
    assert result["static_phase_ps"] == pytest.approx(13.0)
    assert result["dz_gain_pct"] == pytest.approx(100.0)


def test_dead_zone(tmp_path):
    scale = {-10: 0.3, 10: 0.3, -200: 1.2, 200: 1.2}
    result = figures(tmp_path, OFFSET_PS, [o * scale.get(o, 1) for o in OFFSET_PS])
    assert result["dz_gain_pct"] == pytest.approx(25.0)


# ---- crossing nearest zero in both orders ---------------------------------

@pytest.mark.parametrize("charge_fc", [
    [5, 5, 5, -5, -5, -5, -3, 7, 9, 9, 9],
    [-9, -9, -9, -7, 3, 5, 5, 5, -5, -5, -5],
])
def test_nearest_crossing(tmp_path, charge_fc):
    assert figures(tmp_path, OFFSET_PS, charge_fc)["static_phase_ps"] == pytest.approx(13.0)


# ---- missing and garbled tables -------------------------------------------

@pytest.mark.parametrize("offset_ps, charge_fc", [
    (OFFSET_PS[:-1], OFFSET_PS[:-1]),
    (OFFSET_PS[:5] + [10, 0] + OFFSET_PS[7:], OFFSET_PS),
    (OFFSET_PS, [1] * 11),
    (OFFSET_PS, [1] * 5 + [2] * 6),
])
def test_garbled(tmp_path, offset_ps, charge_fc):
    with pytest.raises(MeasureError):
        figures(tmp_path, offset_ps, charge_fc)


def test_missing(tmp_path):
    with pytest.raises(MeasureError):
        chain_figures.figures(read_wrdata(str(tmp_path / "pfdcp_table.txt")))


def test_no_charge_column(tmp_path):
    path = tmp_path / "pfdcp_table.txt"
    path.write_text(" offset current\n" + "".join(f"{o}e-12 {o}e-15\n" for o in OFFSET_PS))
    with pytest.raises(MeasureError):
        chain_figures.figures(read_wrdata(str(path)))


# ---- one table per code ---------------------------------------------------

def write_table(directory, code, offset_ps, charge_fc):
    rows = "".join(f"{o * 1e-12!r} {q * 1e-15!r}\n" for o, q in zip(offset_ps, charge_fc))
    (directory / f"pfdcp_code{code}.txt").write_text(" offset charge\n" + rows)


@pytest.mark.parametrize("low, high", [(13, 29), (29, 13)])
def test_codes_in_both_orders(tmp_path, low, high):
    write_table(tmp_path, 0, OFFSET_PS, [2 * (o - low) for o in OFFSET_PS])
    write_table(tmp_path, 31, OFFSET_PS, [3 * (o + high) for o in OFFSET_PS])
    lines = chain_figures.code_figures(str(tmp_path))
    shared = [value for name, value in lines if name == "static_phase_ps"]
    assert shared == pytest.approx([low, high])
    named = dict(lines)
    assert named["code0_static_phase_ps"] == pytest.approx(low)
    assert named["code31_static_phase_ps"] == pytest.approx(high)
    assert named["code31_dz_gain_pct"] == pytest.approx(100.0)


def test_code_missing(tmp_path):
    write_table(tmp_path, 0, OFFSET_PS, OFFSET_PS)
    with pytest.raises(MeasureError):
        chain_figures.code_figures(str(tmp_path))


def test_main_fails_without_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_figures.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_main_prints_every_code(tmp_path, monkeypatch, capsys):
    write_table(tmp_path, 0, OFFSET_PS, [2 * (o - 13) for o in OFFSET_PS])
    write_table(tmp_path, 31, OFFSET_PS, [2 * (o + 7) for o in OFFSET_PS])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_figures.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out.count("static_phase_ps = 13") == 1
    assert out.count("static_phase_ps = 7") == 1
    assert len([line for line in out if line.startswith("dz_gain_pct = ")]) == 2


# ---- charge read off the running integral, as the deck reads it ------------

# 2 uA for 1 ns between 100 ps ramps (2.2 fC), then -1 uA for 3 ns between
# 100 ps ramps (-3.1 fC). The last window runs past the end and must fail.
INTEGRAL_DECK = """known charge through the probe
isource 0 out pwl(0 0 1n 0 1.1n 2u 2.1n 2u 2.2n 0 10n 0 10.1n -1u 13.1n -1u 13.2n 0)
vprobe out load 0
rload load 0 1k
.control
set num_threads=1
tran 1p 20n 0 1n
let delivered = integ(i(vprobe))
compose starts values 0.5n 8n 0.5n 15n
compose stops values 5n 15n 15n 25n
let k = 0
while k < 4
  let t_from = starts[k]
  let t_to = stops[k]
  let q_from = 1e9
  let q_to = 1e9
  meas tran q_from find delivered at=$&t_from
  meas tran q_to find delivered at=$&t_to
  if q_from > 1e8 or q_to > 1e8
    echo "charge = failed"
  else
    let charge_fc = 1e15*(q_to - q_from)
    echo "charge = $&charge_fc"
  end
  let k = k + 1
end
.endc
.end
"""


def deck_charges(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    deck = tmp_path / "integral.sp"
    deck.write_text(INTEGRAL_DECK)
    run = subprocess.run([ngspice, "-b", "-n", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True)
    return re.findall(r"^charge = (\S+)", run.stdout, flags=re.M)


def test_running_integral(tmp_path):
    charges = deck_charges(tmp_path)
    assert len(charges) == 4
    assert float(charges[0]) == pytest.approx(2.2, abs=0.002)
    assert float(charges[1]) == pytest.approx(-3.1, abs=0.002)
    assert float(charges[2]) == pytest.approx(-0.9, abs=0.002)
    assert charges[3] == "failed"


# ---- wire cases ------------------------------------------------------------

def write_values(path, up="10f", dn="10f", static=None, dead=None, corner="ss_hot"):
    """A sign-off values table with 12 samples a vfrac, two codes a sample."""
    static = static or {}
    dead = dead or {}
    lines = ["row,where,value,unit,netlist"]
    wires = f"wire_dn={dn} wire_dnb={dn} wire_up={up} wire_upb={up}"
    for vfrac in chain_figures.VFRACS:
        for value in dead.get(vfrac, [110.0, 112.0]):
            lines.append(f"dead_zone,{corner} vfrac={vfrac} {wires},{value},%,configured")
        values = static.get(vfrac, [20.0 + k for k in range(24)])
        for k, value in enumerate(values):
            lines.append(f"static_phase,{corner} vfrac={vfrac} {wires} sample {k // 2 + 1},{value},ps,configured")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_wire_case_known(tmp_path):
    static = {"0.5": [5.0] * 23 + [47.5]}
    dead = {"0.7": [104.0, 131.0]}
    case = chain_figures.wire_case(write_values(tmp_path / "values.csv", "11f", "9f", static, dead))
    assert case["wires"] == ("11f", "11f", "9f", "9f")
    assert case["static"] == {"0.3": 43.0, "0.5": 47.5, "0.7": 43.0}
    assert case["dead"]["0.7"] == (104.0, 131.0)


@pytest.mark.parametrize("values", [[12.0, 57.0] + [3.0] * 22, [3.0] * 22 + [57.0, 12.0]])
def test_wire_case_worst_in_both_orders(tmp_path, values):
    case = chain_figures.wire_case(write_values(tmp_path / "values.csv", static={"0.3": values}))
    assert case["static"]["0.3"] == 57.0


def test_wire_table_names_cases(tmp_path):
    even = write_values(tmp_path / "even.csv", static={"0.3": [30.0] * 24})
    heavy = write_values(tmp_path / "heavy.csv", "11f", "9f", static={"0.7": [51.0] * 24})
    text = chain_figures.wire_table([("even", even), ("up_heavy", heavy)])
    assert "make pfdcp-wires" in text
    rows = [line.split() for line in text.splitlines() if line.startswith(("even", "up_heavy"))]
    assert len(rows) == 6
    assert rows[0][:5] == ["even", "10f", "10f", "0.3", "30.0"]
    assert rows[5][:5] == ["up_heavy", "11f", "9f", "0.7", "51.0"]
    assert text.splitlines()[-1].endswith("51.0 ps")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("static_phase,ss_hot vfrac=0.5", "other,ss_hot vfrac=0.5"),
    lambda text: text.replace("dead_zone,ss_hot vfrac=0.3", "other,ss_hot vfrac=0.3"),
    lambda text: text.replace(",21.0,", ",nan,", 1),
    lambda text: text.replace(",21.0,", ",garbled,", 1),
    lambda text: text.replace(" wire_upb=10f", "", 1),
    lambda text: text.replace("wire_up=10f", "wire_up=11f", 1),
    lambda text: text.replace("ss_hot", "tt"),
    lambda text: "row,where\n",
    lambda text: "",
])
def test_wire_case_garbled(tmp_path, change):
    path = tmp_path / "values.csv"
    write_values(path)
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError):
        chain_figures.wire_case(str(path))


def test_wire_case_missing(tmp_path):
    with pytest.raises(MeasureError):
        chain_figures.wire_case(str(tmp_path / "values.csv"))


def test_wire_main_fails_without_cases(capsys):
    assert chain_figures.main(["--wires"]) == 1
    assert chain_figures.main(["--wires", "even"]) == 1
    assert "error" in capsys.readouterr().err


def test_wire_table_refuses_split_pairs(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path)
    path.write_text(path.read_text().replace("wire_upb=10f", "wire_upb=12f"))
    with pytest.raises(MeasureError):
        chain_figures.wire_table([("even", str(path))])
