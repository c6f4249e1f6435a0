"""Known answers for the bias noise figures"""
import numpy as np
import pytest

from measure import noise, waves

FREQUENCY = 0.05 * 10 ** (np.arange(0, 7.5 * 20 + 1) / 20)  # 0.05 Hz to 1.58 MHz, 20 a decade


def test_white_noise_band():
    density = np.full_like(FREQUENCY, 1e-12)
    assert noise.band_rms(FREQUENCY, density, 0.05, 150.0) == pytest.approx(1e-12 * np.sqrt(149.95), rel=2e-3)
    assert noise.band_rms(FREQUENCY, density, 10.0, 1e3) == pytest.approx(1e-12 * np.sqrt(990.0), rel=2e-3)


def test_flicker_noise_band():
    """1/f noise holds the same power in each decade: K ln(high / low)."""
    density = np.sqrt(1e-22 / FREQUENCY)
    assert noise.band_rms(FREQUENCY, density, 0.05, 150.0) == pytest.approx(np.sqrt(1e-22 * np.log(3000)), rel=1e-6)


def test_spot_and_figures():
    density = np.sqrt(1e-22 / FREQUENCY + 1e-26)
    table = {"frequency": FREQUENCY, "onoise_spectrum": density}
    result = noise.figures(table, copy_ua=10.0)
    assert result["noise_10hz_pa"] == pytest.approx(1e12 * np.sqrt(1e-23 + 1e-26), rel=1e-3)
    assert result["noise_1000hz_pa"] == pytest.approx(1e12 * np.sqrt(1e-25 + 1e-26), rel=1e-3)
    assert result["noise_ecg_ppm"] == pytest.approx(1e6 * result["noise_ecg_na"] * 1e-9 / 10e-6)
    assert result["noise_wide_na"] > result["noise_ecg_na"]


@pytest.mark.parametrize("band", [(0.01, 150.0), (0.05, 1e7), (150.0, 0.05), (0.0, 1.0)])
def test_band_outside_the_run(band):
    with pytest.raises(waves.MeasureError):
        noise.band_rms(FREQUENCY, np.ones_like(FREQUENCY), *band)


def test_refuses_a_missing_column_or_no_current():
    with pytest.raises(waves.MeasureError):
        noise.figures({"frequency": FREQUENCY}, copy_ua=10.0)
    with pytest.raises(waves.MeasureError):
        noise.figures({"frequency": FREQUENCY, "onoise_spectrum": np.ones_like(FREQUENCY)}, copy_ua=0.0)
    with pytest.raises(waves.MeasureError):
        noise.band_rms(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1.0, 10.0)
