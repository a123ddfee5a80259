"""Error budget tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import budget  # noqa: E402

FREQUENCY = 115 / 256 * 100e6


def channel(gain=1.0, offset=0.0, delay=0.0, tau=0.0):
    return {"gain": gain, "offset_v": offset, "delay_s": delay, "tau_s": tau}


def db(ratio):
    return 20 * math.log10(ratio)


@pytest.mark.parametrize("alpha", [0.001, 0.02])
def test_gain_mismatch_closed_form(alpha):
    image = budget.image_dbc(FREQUENCY, channel(), channel(gain=1 + alpha))
    assert image == pytest.approx(db(alpha / (2 + alpha)), abs=0.01)


@pytest.mark.parametrize("skew", [1e-12, 20e-12])
def test_skew_closed_form(skew):
    image = budget.image_dbc(FREQUENCY, channel(), channel(delay=skew))
    assert image == pytest.approx(db(math.tan(math.pi * FREQUENCY * skew)), abs=0.01)


def test_offsets_give_half_the_difference():
    tone = budget.half_rate_tone(channel(offset=0.003), channel(offset=-0.001))
    assert tone == pytest.approx(0.002, abs=1e-12)


def test_bandwidth_mismatch():
    first = channel(tau=80e-12)
    second = channel(tau=85e-12)
    h0 = 1 / (1 + 2j * math.pi * FREQUENCY * 80e-12)
    h1 = 1 / (1 + 2j * math.pi * FREQUENCY * 85e-12)
    expected = db(abs(h0 - h1) / abs(h0 + h1))
    assert budget.image_dbc(FREQUENCY, first, second) == pytest.approx(expected, abs=0.01)


# Kurosawa et al., "Explicit Analysis of Channel Mismatch Effects in
# Time-Interleaved ADC Systems", Section IV-A, the case under Fig. 14
REFERENCE_RATE = 1.0
REFERENCE_INPUT = 997 / 8192
REFERENCE_CUTOFFS = (3200 / (8192 * math.pi), 3000 / (8192 * math.pi))
REFERENCE_IMAGE_DB = -35.852


def test_bandwidth_mismatch_reference_case():
    first, second = (channel(tau=1 / (2 * math.pi * cutoff)) for cutoff in REFERENCE_CUTOFFS)

    # signal amplitude B_s of equation (10), for an input of amplitude 1
    gains = [1 / math.sqrt(1 + (REFERENCE_INPUT / cutoff) ** 2) for cutoff in REFERENCE_CUTOFFS]
    phases = [-math.atan(REFERENCE_INPUT / cutoff) for cutoff in REFERENCE_CUTOFFS]
    sum_gain, difference_gain = gains[0] + gains[1], gains[0] - gains[1]
    half_difference = (phases[0] - phases[1]) / 2
    signal = 0.5 * math.sqrt((sum_gain * math.cos(half_difference)) ** 2
                             + (difference_gain * math.sin(half_difference)) ** 2)

    # The paper's signal figure (-2.8844 dB) does not follow from its own values,
    # which give -3.06 dB, so the image is taken against the signal of equation (10).
    image = budget.image_dbc(REFERENCE_INPUT * REFERENCE_RATE, first, second) + db(signal)
    print(f"reference case: signal {db(signal):.4f} dB, image {image:.4f} dB")
    assert db(signal) == pytest.approx(-3.06, abs=0.01)
    assert image == pytest.approx(REFERENCE_IMAGE_DB, abs=0.01)


def test_later_sampling_cancels_a_slower_track():
    # 5 ps later and 5 ps slower leaves the effective instant where it was
    first = channel(delay=300e-12, tau=80e-12)
    second = channel(delay=305e-12, tau=85e-12)
    assert budget.image_dbc(FREQUENCY, first, second) < -90


def test_later_sampling_adds_to_a_faster_track():
    # 5 ps later and 5 ps faster moves the effective instant by 10 ps
    first = channel(delay=300e-12, tau=85e-12)
    second = channel(delay=305e-12, tau=80e-12)
    expected = db(math.tan(math.pi * FREQUENCY * 10e-12))
    assert budget.image_dbc(FREQUENCY, first, second) == pytest.approx(expected, abs=0.1)


def test_offsets_do_not_enter_the_snr():
    clean = budget.mismatch_snr_db(FREQUENCY, channel(gain=1.001), channel())
    offset = budget.mismatch_snr_db(FREQUENCY, channel(gain=1.001, offset=0.01), channel())
    assert offset == pytest.approx(clean, abs=1e-9)


def test_swapped_channels_give_the_same_spurs():
    first = channel(gain=0.998, offset=0.002, delay=3e-12, tau=80e-12)
    second = channel(gain=1.001, offset=-0.001, delay=-1e-12, tau=82e-12)
    assert budget.image_dbc(FREQUENCY, first, second) == pytest.approx(
        budget.image_dbc(FREQUENCY, second, first), abs=1e-9)
    assert budget.half_rate_tone(first, second) == pytest.approx(budget.half_rate_tone(second, first))


def test_record_round_trip_keeps_order(tmp_path):
    path = tmp_path / "channels.csv"
    channels = [channel(gain=0.99, delay=1e-12), channel(gain=1.01, tau=5e-11)]
    budget.write_record(path, channels)
    assert budget.read_record(path) == channels


def test_missing_record_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_record(tmp_path / "channels.csv")


@pytest.mark.parametrize("text", [
    "",
    "channel,gain,offset_v,delay_s,tau_s\n0,1,0,0,0\n",
    "channel,gain,offset_v,delay_s,tau_s\n0,1,0,0,0\n1,one,0,0,0\n",
    "channel,gain,offset_v,delay_s,tau_s\n0,1,0,0,0\n1,nan,0,0,0\n",
    "channel,gain,offset_v,delay_s,tau_s\n1,1,0,0,0\n0,1,0,0,0\n",
    "channel,gain,offset,delay_s,tau_s\n0,1,0,0,0\n1,1,0,0,0\n",
    "channel,gain,offset_v,delay_s,tau_s\n0,1,0,0,0\n1,0,0,0,0\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "channels.csv"
    path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.read_record(path)
