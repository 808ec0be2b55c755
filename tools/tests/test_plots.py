# Datasheet plot tests
import shutil

import matplotlib

matplotlib.use("Agg")

import numpy as np
import pytest
from PIL import Image
from scipy.signal import lfilter

import eye
import plots
import prbs

PNGS = ["eye_tt.png", "eye_worst.png", "noise.png", "range_step.png", "sparams.png"]
INTERVAL = 1 / eye.BIT_RATE
SPAN = eye.PERIODS * prbs.PERIOD * INTERVAL
HELD_DROP_DB = 1.5


def eye_table(gain, tau=120e-12, delay=90e-12, step=10e-12):
    """Return eye.txt rows of an inverting first-order amplifier fed with PRBS7."""
    time = np.linspace(0, SPAN, int(round(SPAN / step)) + 1)
    bits = np.array(prbs.prbs7() * eye.PERIODS)
    index = np.clip(np.floor((time - delay) / INTERVAL).astype(int), 0, len(bits) - 1)
    drive = np.where(time < delay, 0.0, np.where(bits[index] == 1, 0.1, -0.1))
    alpha = 1 - np.exp(-step / tau)
    vout = 1.25 - gain * lfilter([alpha], [1, alpha - 1], drive)
    rows = [" time              v(out)            v(vgb)"]
    rows += [f" {t:.10e} {v:.10e} 8.5000000000e-01" for t, v in zip(time, vout)]
    return "\n".join(rows) + "\n"


def values_table(ratios, steps):
    rows = ["row,where,value,unit,netlist", "function_tt_db,tt,10.4,dB,configured"]
    rows += [f"eye_ratio,{corner},{ratio},,configured" for corner, ratio in ratios.items()]
    rows += [f"range_step_mismatch_db,tt sample {number},{step},dB,configured"
             for number, step in enumerate(steps, 1)]
    return "\n".join(rows) + "\n"


@pytest.fixture
def run(tmp_path, cases):
    folder = tmp_path / "run"
    spec = folder / "spec"
    noise = (cases / "noise_nf.txt").read_text().splitlines()
    for corner, gain, extra_nf in (("tt", 4.0, 0.0), ("ff_hot", 3.2, 0.8)):
        for level in ("high", "low"):
            (spec / f"sp_{level}" / corner).mkdir(parents=True)
            shutil.copy(cases / "sp_rc.txt", spec / f"sp_{level}" / corner / "sp.txt")

        # shift the case NF up at the noisier corner, and its held copy down
        (spec / "noise" / corner).mkdir(parents=True)
        for name, shift in (("noise.txt", extra_nf), ("noise_held.txt", extra_nf - HELD_DROP_DB)):
            rows = [noise[0]]
            for line in noise[1:]:
                frequency, nf = map(float, line.split())
                rows.append(f" {frequency:.10e}  {nf + shift:.10e}")
            (spec / "noise" / corner / name).write_text("\n".join(rows) + "\n")

        (spec / "eye" / corner).mkdir(parents=True)
        (spec / "eye" / corner / "eye.txt").write_text(eye_table(gain))

    steps = [7.8, 7.4, 8.3, 7.9, 8.1]
    (spec / "values.csv").write_text(values_table({"tt": 0.89, "ff_hot": 0.85}, steps))
    return folder


def test_writes_every_plot(run, tmp_path, capsys):
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)

    assert sorted(path.name for path in out.iterdir()) == PNGS
    for name in PNGS:
        path = out / name
        with Image.open(path) as image:
            assert image.format == "PNG"
            assert image.size[0] <= 800 and image.size[1] <= 500
        assert path.stat().st_size < 100 * 1024
        assert f"plots: wrote {path}" in printed


def test_chosen_plots_need_no_other_inputs(run, tmp_path):
    shutil.rmtree(run / "spec" / "noise")
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--out", str(out), "--plots", "sparams,eye,range_step"]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(set(PNGS) - {"noise.png"})


@pytest.mark.parametrize("missing", [
    "spec/noise/ff_hot/noise.txt",
    "spec/noise/ff_hot/noise_held.txt",
    "spec/eye/ff_hot/eye.txt",
    "spec/sp_low/tt/sp.txt",
    "spec/values.csv",
])
def test_missing_file_fails_and_draws_nothing(run, tmp_path, capsys, missing):
    (run / missing).unlink()
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"plots: error: {run / missing}: no such file" in error
    assert not out.exists()


def test_unknown_plot_is_refused(run, tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), "--plots", "sparams,smith"])
    assert stop.value.code == 2


def test_reads_case_noise_table(cases):
    frequency, nf = plots.read_noise(cases / "noise_nf.txt")
    assert len(frequency) == 7
    assert frequency[0] == pytest.approx(0.1e9) and frequency[-1] == pytest.approx(3e9)
    assert np.interp(1e9, frequency, nf) == pytest.approx(5.4 - 0.1 * (1e9 - 5.8333333333e8) / 4.8333333334e8)


def test_noise_header_is_checked(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency  nf\n 1.0e9  5.0\n")
    with pytest.raises(ValueError, match=r"noise\.txt:1: header is 'frequency nf', expected 'frequency nf_db'"):
        plots.read_noise(path)


def test_noise_names_the_worst_corner(run):
    data = plots.load_noise(str(run), plots.corner_order(plots.LIMITS))
    assert data["worst"] == "ff_hot"
    fig = plots.draw_noise(data)
    labels = [text.get_text() for text in fig.axes[0].get_legend().get_texts()]
    assert labels == [
        "tt",
        "tt, vgb and vcas held on 1 uF",
        f"ff_hot (highest NF at 1 GHz, {5.3138 + 0.8:.2f} dB)",
        "ff_hot, vgb and vcas held on 1 uF",
    ]
    plots.plt.close(fig)


def test_noise_draws_each_held_curve_dashed_beside_its_corner(run, cases):
    data = plots.load_noise(str(run), plots.corner_order(plots.LIMITS))
    fig = plots.draw_noise(data)
    axis = fig.axes[0]
    frequency, nf = plots.read_noise(cases / "noise_nf.txt")
    lines = {line.get_label(): line for line in axis.get_lines()}
    for corner, extra_nf in (("tt", 0.0), ("ff_hot", 0.8)):
        built = next(line for label, line in lines.items() if label.split(" ")[0] == corner)
        held = lines[f"{corner}, vgb and vcas held on 1 uF"]
        assert built.get_linestyle() == "-" and held.get_linestyle() == "--"
        assert held.get_color() == built.get_color()
        assert np.allclose(held.get_xdata(), frequency / 1e6)
        assert np.allclose(held.get_ydata(), nf + extra_nf - HELD_DROP_DB)
        assert np.allclose(built.get_ydata(), nf + extra_nf)

    # the limit line and the log axis from 16 MHz to 3 GHz
    limit = [line for line in axis.get_lines() if list(line.get_ydata()) == [6.5, 6.5]]
    assert len(limit) == 1
    assert axis.get_xscale() == "log"
    assert axis.get_xlim() == pytest.approx((16, 3000))
    plots.plt.close(fig)


def test_noise_with_tt_worst_draws_one_pair(run):
    path = run / "spec" / "noise" / "ff_hot" / "noise.txt"
    rows = path.read_text().splitlines()
    rows[1:] = [f" {line.split()[0]}  {float(line.split()[1]) - 2:.10e}" for line in rows[1:]]
    path.write_text("\n".join(rows) + "\n")
    (run / "spec" / "noise" / "ff_hot" / "noise_held.txt").unlink()

    data = plots.load_noise(str(run), plots.corner_order(plots.LIMITS))
    assert data["worst"] == "tt"
    fig = plots.draw_noise(data)
    labels = [text.get_text() for text in fig.axes[0].get_legend().get_texts()]
    assert labels == [f"tt (also the highest NF at 1 GHz, {5.3138:.2f} dB)", "tt, vgb and vcas held on 1 uF"]
    plots.plt.close(fig)


def test_eye_picks_least_ratio_and_matches_the_measurement(run):
    eyes = plots.load_eyes(str(run), plots.read_values(str(run)))
    assert eyes["tt"]["corner"] == "tt"
    assert eyes["worst"]["corner"] == "ff_hot" and eyes["worst"]["ratio"] == 0.85

    # the inner eye drawn must be the height tools/eye.py reports
    for data in eyes.values():
        time, vout, _ = eye.read_waveforms(run / "spec" / "eye" / data["corner"] / "eye.txt")
        _, low, high = data["inner"]
        assert high - low == pytest.approx(eye.eye_height(time, vout, polarity=-1), abs=1e-9)
        assert data["traces"].shape == (2 * prbs.PERIOD, 2 * eye.PHASES + 1)

    fig = plots.draw_eye(eyes["worst"])
    assert fig.axes[0].get_title() == "Eye at ff_hot, 2 Gb/s PRBS7, eye ratio 0.850"
    plots.plt.close(fig)


def test_blank_eye_ratio_fails(run, tmp_path, capsys):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("eye_ratio,ff_hot,0.85", "eye_ratio,ff_hot,"))
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "plots")]) == 1
    assert "eye_ratio at ff_hot has no number ('')" in capsys.readouterr().err


def test_range_step_takes_limits_from_the_spec(run):
    data = plots.load_range_step(plots.read_values(str(run)), plots.LIMITS)
    assert data["limits"] == (6.0, 10.0)
    assert [number for number, _ in data["samples"]] == [1, 2, 3, 4, 5]


def test_range_step_with_unexpected_place_fails(run, tmp_path, capsys):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt sample 3", "tt run 3"))
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "plots")]) == 1
    assert "range_step_mismatch_db at 'tt run 3', expected 'tt sample N'" in capsys.readouterr().err
