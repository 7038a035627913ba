import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.model.behaviour import Params, phase, ratio
from enkamp.model import bench
from enkamp.model.fit import fit_model
from enkamp.model.runs import inline, level_control
from enkamp.waveform import compression_db

# available powers of the block run, as matched-port amplitudes
A_IN = np.sqrt(200 * 1e-3 * 10 ** (np.array(bench.BLOCK_LEVELS_DBM) / 10)) / 2
KNOWN = Params(g=25.0, vsat=4.7, p=1.6, a=130.0, b=95.0, ampm=0.35, a2_knee=0.004, rise=1.6,
               sharpness=0.8, fold=1.2, phi0=-1.2)
PHASE_NAMES = ("ampm", "a2_knee", "rise", "sharpness", "fold")


def known_sweep(params=KNOWN):
    a2 = A_IN ** 2
    return A_IN, ratio(params, a2) * A_IN, phase(params, a2)


def test_known_curve_comes_back():
    a_in, a_out, ph = known_sweep()
    fitted, amam_rms, ampm_rms = fit_model(a_in, a_out, ph, KNOWN.phi0)
    assert amam_rms < 0.005 and ampm_rms < 0.05
    dense = np.linspace(A_IN[0], A_IN[-1], 200) ** 2
    error_db = 20 * np.log10(ratio(fitted, dense) / ratio(KNOWN, dense))
    assert np.max(np.abs(error_db)) < 0.02
    assert fitted.g == pytest.approx(KNOWN.g, rel=5e-3)
    assert np.degrees(np.max(np.abs(phase(fitted, dense) - phase(KNOWN, dense)))) < 0.1
    for name in PHASE_NAMES:
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=0.02), name
    assert fitted.phi0 == KNOWN.phi0
    assert 0 <= fitted.b <= 3 * fitted.a and fitted.p >= 1
    assert fitted.rise >= 1 and fitted.fold >= 1


def test_gain_factor_and_phase_sign():
    # twice the output is 6 dB more gain, and a lag comes back as a negative ampm
    a_in, a_out, ph = known_sweep()
    doubled, _, _ = fit_model(a_in, 2 * a_out, -ph)
    assert doubled.g == pytest.approx(2 * KNOWN.g, rel=5e-3)
    assert doubled.ampm == pytest.approx(-KNOWN.ampm, rel=0.02)

    # twice the phase is twice ampm, with the knee where it was
    steeper, _, _ = fit_model(a_in, a_out, 2 * ph)
    assert steeper.ampm == pytest.approx(2 * KNOWN.ampm, rel=0.02)
    assert steeper.a2_knee == pytest.approx(KNOWN.a2_knee, rel=0.02)


def test_saleh_phase_comes_back():
    # alpha A^2 / (1 + beta A^2) with alpha 60 and beta 180, as the law's defaults give it
    saleh = Params(g=20.0, vsat=3.0, p=2.0, ampm=60.0 / 180.0, a2_knee=1 / 180.0)
    a_in, a_out, ph = known_sweep(saleh)
    fitted, _, ampm_rms = fit_model(a_in, a_out, ph)
    assert ampm_rms < 0.05
    dense = np.linspace(A_IN[0], A_IN[-1], 200) ** 2
    assert np.degrees(np.max(np.abs(phase(fitted, dense) - phase(saleh, dense)))) < 0.1


def test_plain_limiter_without_expansion():
    plain = Params(g=20.0, vsat=3.0, p=2.0, a=0.0, b=0.0)
    a_in, a_out, ph = known_sweep(plain)
    fitted, amam_rms, _ = fit_model(a_in, a_out, ph)
    assert amam_rms < 0.005
    dense = np.linspace(A_IN[0], A_IN[-1], 200) ** 2
    assert np.max(np.abs(20 * np.log10(ratio(fitted, dense) / ratio(plain, dense)))) < 0.02


@pytest.mark.parametrize("garble", ["nan", "falling", "short", "negative", "ragged"])
def test_garbled_sweep_fails(garble):
    a_in, a_out, ph = (np.array(x, dtype=float) for x in known_sweep())
    if garble == "nan":
        a_out[3] = np.nan
    elif garble == "falling":
        a_in = a_in[::-1]
    elif garble == "short":
        a_in, a_out, ph = a_in[:4], a_out[:4], ph[:4]
    elif garble == "negative":
        a_out[0] = -a_out[0]
    else:
        ph = ph[:-1]
    with pytest.raises(MeasurementError):
        fit_model(a_in, a_out, ph)


def test_curve_it_cannot_follow_fails():
    # a gain that swings up and down by 3 dB is no limiter
    a_in, a_out, ph = known_sweep()
    with pytest.raises(MeasurementError, match="AM-AM"):
        fit_model(a_in, a_out * 10 ** (1.5 * np.cos(np.arange(len(a_in)) * 2.0) / 20), ph)


def test_phase_it_cannot_follow_fails():
    # a phase that steps by 3 deg from level to level has no knee
    a_in, a_out, ph = known_sweep()
    zigzag = ph + np.radians(3.0) * (np.arange(len(a_in)) % 2)
    with pytest.raises(MeasurementError, match="AM-PM rms"):
        fit_model(a_in, a_out, zigzag)


def test_level_control_resets_before_each_alter():
    lines = level_control([0.1, 0.2], ["v(a)"], ["v(a)"], "x")
    steps = [line.split()[0] for line in lines if line.split()[0] in ("reset", "alter", "tran")]
    assert steps == ["reset", "alter", "alter", "tran"] * 2
    assert "wrdata x_2.data v(a)" in lines


def test_inline_expands_nested_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.spice").write_text("* top\n.include sub/mid.spice\nR1 a b 1\n")
    (tmp_path / "sub/mid.spice").write_text(".include sub/leaf.spice\nR2 b c 2\n")
    (tmp_path / "sub/leaf.spice").write_text("R3 c d 3\n")
    text = "\n".join(inline("top.spice", tmp_path))
    assert text.index("R3") < text.index("R2") < text.index("R1")
    with pytest.raises(FileNotFoundError):
        inline("missing.spice", tmp_path)


def test_ampm_fitted_up_to_compression():
    # a phase that folds back past 1 dB compression must not pull the fit
    a_in, a_out, ph = known_sweep()
    gain = 20 * np.log10(a_out / a_in)
    past = np.nonzero(gain <= gain[0] - 1.0)[0][0]
    folded = ph.copy()
    folded[past + 1:] = -folded[past + 1:]
    fitted, _, ampm_rms = fit_model(a_in, a_out, folded)
    assert ampm_rms < 0.05
    assert fitted.ampm == pytest.approx(KNOWN.ampm, rel=0.02)


def test_block_data_known_levels():
    # a 0.2 V differential source is 0.1 V at a matched port; the load leads it by 30 deg
    from enkamp.model.bench import block_data
    rows = [{"source": 0.2 + 0j, "gate": 1.5j, "load": 2.5 * np.exp(1j * np.radians(30))},
            {"source": 0.4 + 0j, "gate": 2.0j, "load": 3.0 * np.exp(1j * np.radians(-170))}]
    a_in, a_gate, a_load, ph = block_data(rows)
    np.testing.assert_allclose(a_in, [0.1, 0.2])
    np.testing.assert_allclose(a_gate, [1.5, 2.0])
    np.testing.assert_allclose(a_load, [2.5, 3.0])
    # unwrapped: -170 deg follows 30 deg as +190 deg
    np.testing.assert_allclose(np.degrees(ph), [30.0, 190.0])


@pytest.mark.parametrize("model, transistors", [(-0.15, 0.45), (0.45, -0.15)])
def test_compression_error_is_a_size_either_way(model, transistors):
    from enkamp.model.bench import compression_error
    assert compression_error(model, transistors) == pytest.approx(0.6)


def test_amam_record_phases_start_at_zero(tmp_path):
    from enkamp.model.bench import amam_rows, write_amam
    rows = amam_rows([-30.0, -20.0], [-2.0, 8.1], [0.0, 6.5])
    assert rows[1][2] == pytest.approx(28.1)
    write_amam(tmp_path / "model_amam.csv", {"model": rows})
    assert (tmp_path / "model_amam.csv").read_text().splitlines()[2] == "model,-20,8.1,28.1,6.5"
    with pytest.raises(MeasurementError, match="phase"):
        write_amam(tmp_path / "model_amam.csv", {"model": amam_rows([-30.0], [-2.0], [-95.0])})


# the whole amplifier's levels about the model's 14 dBm drive

def chain_runner(gain_db, calls):
    """A made-up whole amplifier that gives out gain_db plus the drive, up to 14.5 dBm at most."""
    def run(folder, root, levels, name):
        calls.append((name, list(levels)))
        return [{"pav_dbm": level, "pout_dbm": min(level + gain_db, 14.5)} for level in levels]
    return run


def test_chain_levels_about_the_model_drive(tmp_path):
    calls = []
    levels, chain = bench.chain_about(tmp_path, tmp_path, -11.0, chain_runner(25.0, calls))
    assert levels == [-30.0, -12.5, -11.0, -9.5]
    assert len(calls) == 1


def test_chain_compressing_harder_gets_a_level_more(tmp_path):
    # 23 dB of gain: the three levels about -11 dBm reach only 13.5 dBm, the fourth 14.5 dBm
    (tmp_path / "chain_9.data").write_text("stale")
    calls = []
    levels, chain = bench.chain_about(tmp_path, tmp_path, -11.0, chain_runner(23.0, calls))
    assert levels == [-30.0, -12.5, -11.0, -9.5, -8.0]
    # the added level runs on its own, under its own name
    assert calls == [("chain", [-30.0, -12.5, -11.0, -9.5]), ("chain_more1", [-8.0])]
    assert [row["pav_dbm"] for row in chain] == levels
    assert max(row["pout_dbm"] for row in chain) >= 14.0
    assert not (tmp_path / "chain_9.data").exists()


def test_chain_that_never_reaches_14_dbm_stops(tmp_path):
    calls = []
    levels, chain = bench.chain_about(tmp_path, tmp_path, -11.0, chain_runner(10.0, calls))
    assert len(calls) == bench.CHAIN_EXTRA_LEVELS + 1
    assert len(levels) == 4 + bench.CHAIN_EXTRA_LEVELS
    pout = np.array([row["pout_dbm"] for row in chain])
    with pytest.raises(MeasurementError, match="bracket"):
        compression_db(pout, pout - np.array(levels), 14.0)


# long bursts against the short ones

def burst_row(level, gain_db, phase_deg):
    return {"pav_dbm": level, "source": 0.1 + 0j,
            "load": 0.1 * 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))}


SHORT = [burst_row(-30.0, 28.0, -170.0), burst_row(-18.0, 28.2, -159.4),
         burst_row(-15.0, 28.1, -155.8)]


@pytest.mark.parametrize("order", [1, -1])
def test_burst_changes_known_rows(order):
    # the long run's small-signal phase sits 40 deg away, which its own reference takes out
    long_rows = [burst_row(-30.0, 28.0, -130.0), burst_row(-18.0, 28.28, -120.0),
                 burst_row(-15.0, 28.19, -117.6)]
    long_rows[1:] = long_rows[1:][::order]
    changes, worst = bench.burst_changes(SHORT, long_rows)
    by_level = {row[0]: row[1:] for row in changes}
    np.testing.assert_allclose(by_level[-18.0], [0.08, -0.6], atol=1e-9)
    np.testing.assert_allclose(by_level[-15.0], [0.09, -1.8], atol=1e-9)
    assert worst["burst_gain_change_db"] == pytest.approx(0.09)
    assert worst["burst_phase_change_deg"] == pytest.approx(-1.8)


def test_burst_without_its_short_level_fails():
    with pytest.raises(MeasurementError, match="no short burst at -16.5"):
        bench.burst_changes(SHORT, [burst_row(-30.0, 28.0, 0.0), burst_row(-16.5, 28.2, 9.0)])
    with pytest.raises(MeasurementError, match="no long burst"):
        bench.burst_changes(SHORT, [burst_row(-30.0, 28.0, 0.0)])
