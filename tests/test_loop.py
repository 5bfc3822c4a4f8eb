import math

import numpy as np
import pytest

from bazshapesizer import loop, network, ntf, spectrum

POINTS = 8192
RATE = 4e6
BAND = 200e3
EDGE = 393
LOW = 41
VDD = 1.8
NONE = dict.fromkeys(network.NODES, 0.0)
LUMPS = {"top": 0.23, "plate_a": 1.0, "plate_b": 0.28, "g": 1.25}


def tone(index, seed, level_dbfs=-1, vdd=VDD):
    phase = np.random.default_rng((seed, 1)).uniform(0, 2 * np.pi)
    return vdd * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * index * np.arange(POINTS) / POINTS + phase)


def run(converter, index, seeds, noise_v=0.0, kickback_v=0.0, thermal=False, vdd=VDD, temperature_c=27):
    batch = loop.Batch(converter["bits"])
    for seed in seeds:
        batch.add(converter, tone(index, seed, vdd=vdd), vdd, temperature_c, noise_v, 0.0, kickback_v, seed,
                  thermal=thermal)
    return spectrum.analyse(batch.run(), RATE, index * RATE / POINTS, BAND)


def test_redistribution_follows_the_network_prediction():
    converter = loop.converter(6, 16, 96, LUMPS, 34.4)
    predicted = network.predict(6, 16, 96, **LUMPS)
    batch = loop.Batch(6)
    inputs = tone(EDGE, 0)[:512]
    batch.add(converter, inputs, VDD, 27, 0.0, 0.0, 0.0, 0, thermal=False)
    codes, traces = batch.run(warmup=0, trace=True)
    stored = np.concatenate([[0.0], traces["v"][0, :-1]])
    expected = inputs / predicted["attenuation"] + predicted["zero"] * stored
    assert np.max(np.abs(traces["g"][0] - expected)) < 1e-9


def test_residue_is_g_less_the_steps_of_the_side_found_higher():
    # unequal weights on the two sides, in both orders
    for weights_p, weights_n in (([33, 16, 8, 4, 2, 1], [31, 16, 8, 4, 2, 1]),
                                 ([31, 16, 8, 4, 2, 1], [33, 16, 8, 4, 2, 1])):
        converter = loop.converter(6, 16, 96, LUMPS, 34.4, weights_p=weights_p, weights_n=weights_n)
        batch = loop.Batch(6)
        batch.add(converter, tone(EDGE, 3)[:256], VDD, 27, 0.0, 0.0, 0.0, 3, thermal=False)
        codes, traces = batch.run(warmup=0, trace=True)
        for t in range(256):
            code = int(round((codes[0, t] + 63) / 2))
            decisions = [(code >> (5 - k)) & 1 for k in range(6)]
            steps = sum(converter["steps_p"][k] * VDD if found else -converter["steps_n"][k] * VDD
                        for k, found in enumerate(decisions))
            assert traces["v"][0, t] == pytest.approx(traces["g"][0, t] - steps, abs=1e-12)


def test_residue_is_the_quantization_error():
    converter = loop.converter(6, 16, 96, NONE, 34.4)
    batch = loop.Batch(6)
    batch.add(converter, tone(EDGE, 0)[:1024], VDD, 27, 0.0, 0.0, 0.0, 0, thermal=False)
    codes, traces = batch.run(warmup=0, trace=True)
    step = converter["steps_p"][-1] * VDD
    assert np.max(np.abs(traces["v"][0])) <= step * (1 + 1e-9)


def test_unplugged_without_parasitics_is_a_plain_sar():
    # 6.02 N + 1.76 + 10 log10(OSR) at -1 dBFS; the undithered band-edge tone lands near it
    plain = loop.converter(6, 16, 96, NONE, 34.4, plugged=False)
    assert plain["residue_gain"] == 0
    expected = 6.02 * 6 + 1.76 + 10 * math.log10(10) - 1
    sndr = run(plain, EDGE, range(4))["sndr_db"]
    print(f"\nplain 6-bit SAR at the band edge: {sndr.mean():.2f} dB against {expected:.2f} dB")
    assert abs(sndr.mean() - expected) < 1.0


def test_white_dither_approaches_the_closed_form_suppression():
    # the same input-referred comparator noise, half an LSB, whitens both quantizers
    lsb = 2 * VDD / 2 ** 6
    plain = loop.converter(6, 16, 96, NONE, 34.4, plugged=False)
    shaped = loop.converter(6, 16, 96, NONE, 34.4)
    seeds = range(16)
    unshaped_noise = run(plain, EDGE, seeds, noise_v=lsb / 2 * plain["input_gain"])["noise_power"].mean()
    shaped_noise = run(shaped, EDGE, seeds, noise_v=lsb / 2 * shaped["input_gain"])["noise_power"].mean()
    measured = 10 * math.log10(shaped_noise / unshaped_noise)
    closed = ntf.suppression_db(shaped["residue_gain"], 10)
    print(f"\nin-band suppression with white dither: {measured:.2f} dB, closed form {closed:.2f} dB")
    assert measured == pytest.approx(closed, abs=0.3)


def test_kickback_on_the_stored_residue_costs_shaping_gain():
    plugged = loop.converter(6, 16, 96, LUMPS, 34.4)
    unplugged = loop.converter(6, 16, 96, LUMPS, 34.4, plugged=False)
    seeds = range(30)
    gains = {}
    for kickback in (0.0, -300e-6):
        noise = {name: run(converter, EDGE, seeds, noise_v=300e-6, kickback_v=kickback, thermal=True,
                           vdd=1.62, temperature_c=125)["noise_power"]
                 for name, converter in (("plugged", plugged), ("unplugged", unplugged))}
        gains[kickback] = 10 * np.log10(noise["unplugged"] / noise["plugged"])
    print(f"\nworst-of-30 shaping gain without kickback {gains[0.0].min():.2f} dB, "
          f"with 300 uV {gains[-300e-6].min():.2f} dB")
    assert gains[-300e-6].min() < gains[0.0].min() - 0.5
    assert gains[-300e-6].mean() < gains[0.0].mean() - 0.5


def test_a_seed_draws_alike_in_any_batch():
    converter = loop.converter(6, 16, 96, LUMPS, 34.4)
    alone = loop.Batch(6)
    alone.add(converter, tone(EDGE, 5), 1.62, 125, 300e-6, 0.0, 100e-6, 5)
    together = loop.Batch(6)
    for seed in (2, 5, 9):
        together.add(converter, tone(EDGE, 5), 1.62, 125, 300e-6, 0.0, 100e-6, seed)
    mixed = together.run()
    assert np.array_equal(alone.run()[0], mixed[1])
    assert not np.array_equal(mixed[0], mixed[1])


def test_thermal_noise_is_kt_over_c_of_each_part():
    converter = loop.converter(6, 16, 96, {"top": 0.5, "plate_a": 0, "plate_b": 0, "g": 2.0}, 10.0)
    assert converter["sample_f"] == pytest.approx(64.5e-14)
    assert converter["reset_f"] == pytest.approx(16e-14)
    assert converter["store_f"] == pytest.approx(98e-14)
    assert loop.converter(6, 16, 96, NONE, 10.0, plugged=False)["store_f"] == 0


def test_codes_span_the_signed_binary_range():
    converter = loop.converter(6, 16, 96, NONE, 34.4)
    batch = loop.Batch(6)
    batch.add(converter, np.full(64, 10.0), VDD, 27, 0.0, 0.0, 0.0, 0, thermal=False)
    batch.add(converter, np.full(64, -10.0), VDD, 27, 0.0, 0.0, 0.0, 0, thermal=False)
    codes = batch.run(warmup=0)
    assert codes[0].max() == 63 and codes[1].min() == -63
    assert set(np.unique(codes[0]) % 2) == {1}


@pytest.mark.parametrize("arguments", [
    dict(weights_p=[32, 16, 8, 4, 2]), dict(weights_n=[32, 16, 8, 4, 2, -1]),
    dict(weights_p=[32, 16, 8, 4, 2, float("nan")]), dict(weights_n=[32, 16, 8, 4, 2, True]),
    dict(unit_ff=0), dict(unit_ff=float("inf")), dict(b=0), dict(c=-1),
    dict(lumps={"top": 0, "plate_a": 0, "plate_b": 0}),
])
def test_garbled_converter_fails(arguments):
    values = dict(bits=6, b=16, c=96, lumps=NONE, unit_ff=34.4)
    values.update(arguments)
    with pytest.raises(loop.LoopError):
        loop.converter(**values)


@pytest.mark.parametrize("change", [
    dict(vdd=0), dict(vdd=float("nan")), dict(temperature_c=-273.15), dict(noise_v=-1e-6),
    dict(kickback_v="1e-4"), dict(offset_v=None), dict(inputs=np.array([0.0, float("inf")] * 8)),
])
def test_garbled_run_fails(change):
    values = dict(inputs=np.zeros(16), vdd=VDD, temperature_c=27, noise_v=0.0, offset_v=0.0, kickback_v=0.0, seed=0)
    values.update(change)
    batch = loop.Batch(6)
    batch.add(loop.converter(6, 16, 96, NONE, 34.4), **values)
    with pytest.raises(loop.LoopError):
        batch.run()


def test_batch_refuses_what_it_cannot_run():
    converter = loop.converter(6, 16, 96, NONE, 34.4)
    with pytest.raises(loop.LoopError, match="empty"):
        loop.Batch(6).run()
    with pytest.raises(loop.LoopError, match="5-bit"):
        loop.Batch(6).add(loop.converter(5, 16, 96, NONE, 34.4), np.zeros(16), VDD, 27, 0, 0, 0, 0)
    for seed in (-1, 1.5, True):
        with pytest.raises(loop.LoopError, match="seed"):
            loop.Batch(6).add(converter, np.zeros(16), VDD, 27, 0, 0, 0, seed)
    batch = loop.Batch(6)
    batch.add(converter, np.zeros(16), VDD, 27, 0, 0, 0, 0)
    batch.add(converter, np.zeros(32), VDD, 27, 0, 0, 0, 1)
    with pytest.raises(loop.LoopError, match="same length"):
        batch.run()
    batch = loop.Batch(6)
    batch.add(converter, np.zeros(16), VDD, 27, 0, 0, 0, 0)
    with pytest.raises(loop.LoopError, match="warmup"):
        batch.run(warmup=-1)
