import math

import numpy as np
import pytest
from scipy import signal

from winplane import conversion
from winplane.conversion import T_C

SEED = conversion.seed_of("tt")

# Grid and spectrum of the comparison. Over 10000 steps and 99 half-overlapping Welch segments of 200
# steps, the 11 bins from 2.5 kHz to 7.5 kHz hold each density to about 2.5 % and each rms to about 1 %.
STEPS = 10000
SAMPLES = 10
SEGMENT = 200 * SAMPLES
BAND = (1 / (40 * T_C), 3 / (40 * T_C))


def noise_line(text):
    """The decision noise source of a netlisted bench, as written there."""
    lines = [line for line in text.splitlines() if line.lower().startswith("vnz ")]
    if len(lines) != 1:
        raise ValueError(f"the bench has {len(lines)} Vnz lines where exactly one is expected")
    if len(lines[0].split()) < 4:
        raise ValueError(f"the bench's Vnz line has no value: {lines[0]!r}")
    return lines[0]


def source_deck(title, nz_rms, sources, control):
    loads = [f"R{index} {line.split()[1]} 0 1meg" for index, line in enumerate(sources)]
    return "\n".join([f"* {title}", f".option seed={SEED}", f".param tc={T_C:g} nz_rms={nz_rms:.6g}",
                      *sources, *loads, ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def figures(wave):
    """Rms over time (V) and one-sided density near 1 / (20 T_c) (nV/rtHz)."""
    frequency, density = signal.welch(wave, fs=SAMPLES / T_C, nperseg=SEGMENT)
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return {"rms": math.sqrt(np.mean(wave ** 2)), "density_nv": math.sqrt(np.mean(density[band])) * 1e9}


def misfits(white_nv, steps, interpolated):
    """Names of the checks, 20 % wide, that a step source and a trnoise source of its density fail."""
    # trnoise interpolates linearly between its points, which takes its rms over time to sqrt(2/3) of theirs.
    checks = {
        "step rms": (steps["rms"], white_nv * 1e-9 * math.sqrt(1 / (2 * T_C))),
        "step density": (steps["density_nv"], white_nv),
        "trnoise density": (interpolated["density_nv"], steps["density_nv"]),
        "trnoise rms": (interpolated["rms"] * math.sqrt(1.5), steps["rms"]),
    }
    return [name for name, (value, target) in checks.items() if abs(value / target - 1) > 0.2]


# the bench's source line

@pytest.mark.parametrize("text", [
    "Vnaz NAZ 0 trrandom(2 1 {taz} {sig_az} 0)\n",
    "Vnz NZ 0 trrandom(2 {tc} 0 {nz_rms} 0)\nVnz NZ 0 trrandom(2 {tc} 0 {nz_rms} 0)\n",
    "Vnz NZ 0\n",
])
def test_a_missing_or_garbled_noise_line_is_refused(text):
    with pytest.raises(ValueError, match="Vnz"):
        noise_line(text)


def test_decision_noise_repeats_with_the_seed(tile_at_tt, tmp_path):
    line = noise_line(tile_at_tt[1].read_text())
    node = line.split()[1]
    times = [(step + 0.5) * T_C for step in range(0, 20, 3)]
    control = [f"tran {T_C / SAMPLES:g} {20 * T_C:g}"]
    control += [f"meas tran nz_{index} find v({node}) at={time:g}" for index, time in enumerate(times)]
    text = source_deck("Decision noise of the conversion bench, repeated", 100e-6, [line], control)

    draws = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        values = conversion.run_ngspice(text, folder, "repeat", 120)
        names = [f"nz_{index}" for index in range(len(times))]
        assert all(name in values for name in names), f"{folder}: measures missing from {sorted(values)}"
        draws.append([values[name] for name in names])

    assert draws[0] == draws[1]
    assert len(set(draws[0])) == len(times), draws[0]


# the bench's source against the noise run and trnoise at tt

def test_decision_noise_against_the_noise_run(tile_at_tt, tmp_path):
    _, bench, noise = tile_at_tt

    # Beside the bench's line, trnoise of the same density and two trrandom sources that the checks must
    # catch, one with twice the sigma and one with twice the step.
    line = noise_line(bench.read_text())
    sources = [line, "Vtrnoise TRNOISE 0 trnoise({nz_rms} {tc} 0 0)",
               "Vwide WIDE 0 trrandom(2 {tc} 0 {2*nz_rms} 0)", "Vlong LONG 0 trrandom(2 {2*tc} 0 {nz_rms} 0)"]
    step = T_C / SAMPLES
    control = [f"tran {step:g} {STEPS * T_C:g} 0 {step:g}", "linearize", "set wr_singlescale",
               "wrdata waves.txt " + " ".join(f"v({source.split()[1]})" for source in sources)]
    folder = tmp_path / "sources"
    folder.mkdir()
    conversion.run_ngspice(source_deck("Decision noise of the conversion bench against trnoise", noise["nz_rms"],
                                       sources, control), folder, "sources", 300)

    waves = np.loadtxt(folder / "waves.txt")
    assert waves.shape == (STEPS * SAMPLES + 1, len(sources) + 1)
    assert np.allclose(np.diff(waves[:, 0]), step)
    bench_source, trnoise, wide, long = (figures(waves[:, column]) for column in range(1, len(sources) + 1))
    print(f"white_nv {noise['white_nv']:.1f} nz_rms_uv {noise['nz_rms'] * 1e6:.2f} "
          f"trrandom_rms_uv {bench_source['rms'] * 1e6:.2f} trnoise_rms_uv {trnoise['rms'] * 1e6:.2f} "
          f"trrandom_nv {bench_source['density_nv']:.1f} trnoise_nv {trnoise['density_nv']:.1f}")

    # trnoise draws fresh values on every run whatever the seed, so its two checks are not repeatable. They
    # rest on the scatter of the ratios, 2.5 % for the densities and 1 % for the rms.
    assert misfits(noise["white_nv"], bench_source, trnoise) == []
    assert misfits(noise["white_nv"], wide, trnoise) == ["step rms", "step density", "trnoise density", "trnoise rms"]
    assert misfits(noise["white_nv"], long, trnoise) == ["step density", "trnoise density"]
