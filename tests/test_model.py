"""Access-time and read-error model tests."""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from santrip import model
from santrip.function import load_expected
from santrip.model import ModelError
from santrip.netlist import Column, NetlistError
from santrip.waves import Waves

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FLAT = Column((CASES / "column_flat.spice").read_text())
HIERARCHICAL = Column((CASES / "column_hierarchical.spice").read_text())
NS = 1e-9
VDD = 1.0


def traces(columns, step=0.005 * NS, end=None):
    """Waves from {name: [(t, v), ...]} sampled on one time grid."""
    end = max(points[-1][0] for points in columns.values()) if end is None else end
    times = np.arange(0.0, end + step / 2, step)
    found = {"time": times}
    for name, points in columns.items():
        found[name] = np.interp(times, *zip(*points))
    return Waves(found, "synthetic")


def clock(*rises, high=10 * NS, edge=0.1 * NS):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + high - edge / 2, VDD), (rise + high + edge / 2, 0.0)]
    return points


# Equations

def test_access_time_on_known_numbers():
    # 80 fF through 150 mV at 40 uA is 0.3 ns
    t = model.access_time(1.0 * NS, 80e-15, 0.150, 40e-6, 0.0, 0.5 * NS, 0.1 * NS)
    assert t == pytest.approx(1.9 * NS, rel=1e-12)


def test_access_time_subtracts_leakage():
    # 10 uA of leakage leaves 30 uA, so the droop takes 0.4 ns
    t = model.access_time(1.0 * NS, 80e-15, 0.150, 40e-6, 10e-6, 0.5 * NS, 0.1 * NS)
    assert t == pytest.approx(2.0 * NS, rel=1e-12)


@pytest.mark.parametrize("leak", [40e-6, 50e-6])
def test_access_time_refuses_leakage_at_or_above_read_current(leak):
    with pytest.raises(ModelError, match="does not exceed the leakage"):
        model.access_time(1.0 * NS, 80e-15, 0.150, 40e-6, leak, 0.5 * NS, 0.1 * NS)


@pytest.mark.parametrize("x, q", [
    (0.0, 0.5),
    (1.0, 0.15865525393145707),
    (-1.0, 0.8413447460685429),
    (3.0, 1.3498980316300946e-3),
    (4.753424308822899, 1e-6),
    (6.0, 9.865876450376946e-10),
])
def test_q_function_against_known_values(x, q):
    assert model.q_function(x) == pytest.approx(q, rel=1e-9)


@pytest.mark.parametrize("x", [8.0, 20.0, 37.0])
def test_q_tail_logarithm_follows_q(x):
    assert model.log10_q_tail(x) == pytest.approx(math.log10(model.q_function(x)), abs=0.01)


def test_error_rate_on_known_numbers():
    # Margin 150 - 60 - 10 - 15 = 65 mV over sqrt(12^2 + 5^2) = 13 mV is 5 sigma
    rate = model.error_rate(0.150, 0.060, 0.010, 0.015, 0.012, 0.005)
    assert rate == pytest.approx(2.866515718791939e-7, rel=1e-9)


def test_error_rate_grows_with_every_loss():
    base = model.error_rate(0.150, 0.060, 0.010, 0.015, 0.012, 0.005)
    assert model.error_rate(0.150, 0.070, 0.010, 0.015, 0.012, 0.005) > base
    assert model.error_rate(0.150, 0.060, 0.020, 0.015, 0.012, 0.005) > base
    assert model.error_rate(0.150, 0.060, 0.010, 0.025, 0.012, 0.005) > base
    assert model.error_rate(0.160, 0.060, 0.010, 0.015, 0.012, 0.005) < base


def test_error_rate_is_one_half_with_no_margin():
    assert model.error_rate(0.085, 0.060, 0.010, 0.015, 0.003, 0.004) == pytest.approx(0.5)


def test_error_rate_refuses_zero_spread():
    with pytest.raises(ModelError, match="both zero"):
        model.error_rate(0.150, 0.060, 0.010, 0.015, 0.0, 0.0)


def test_leakage_droop_on_known_numbers():
    # 1 uA for 5 ns on 25 fF
    assert model.leakage_droop(1e-6, 5 * NS, 25e-15) == pytest.approx(0.2, rel=1e-12)


# Comparison

@pytest.mark.parametrize("model_ns, transistor_ns, pct, worst", [
    ({"fast": 2.0, "robust": 3.0}, {"fast": 2.2, "robust": 2.8}, 100 * 0.2 / 2.2, "fast"),
    ({"fast": 2.2, "robust": 2.8}, {"fast": 2.0, "robust": 3.0}, 10.0, "fast"),
    ({"fast": 2.1, "robust": 2.4}, {"fast": 2.0, "robust": 3.0}, 20.0, "robust"),
    ({"fast": 2.0, "robust": 3.0}, {"fast": 2.1, "robust": 2.4}, 25.0, "robust"),
])
def test_comparison_takes_the_larger_error_in_either_mode(model_ns, transistor_ns, pct, worst):
    found, mode = model.access_error_pct(model_ns, transistor_ns)
    assert found == pytest.approx(pct, rel=1e-12)
    assert mode == worst


def test_comparison_refuses_unlike_modes_and_empty_times():
    with pytest.raises(ModelError, match="differ"):
        model.access_error_pct({"fast": 2.0}, {"fast": 2.0, "robust": 3.0})
    with pytest.raises(ModelError, match="transistor access time"):
        model.access_error_pct({"fast": 2.0, "robust": 3.0}, {"fast": 0.0, "robust": 3.0})


# Noise estimate

@pytest.mark.parametrize("points", [3, 400])
def test_sampled_noise_of_white_noise_matches_the_integral(points):
    density, delay = 10e-9, 1.0 * NS
    frequency = np.geomspace(1e6, 20e9, points)
    found = model.sampled_noise(frequency, np.full_like(frequency, density), delay)
    low, high = frequency[0], frequency[-1]
    omega = 2 * math.pi * delay
    exact = 2 * density ** 2 * ((high - low) - (math.sin(omega * high) - math.sin(omega * low)) / omega)
    assert found == pytest.approx(math.sqrt(exact), rel=1e-9)


def test_sampled_noise_cancels_slow_noise():
    # Far below 1/delay the weight is (2 pi f delay)^2, leaving 3.6 uV of 1 mV
    density, delay = 1e-6, 1.0 * NS
    frequency = np.geomspace(1e3, 1e6, 50)
    found = model.sampled_noise(frequency, np.full_like(frequency, density), delay)
    exact = density * 2 * math.pi * delay * math.sqrt((frequency[-1] ** 3 - frequency[0] ** 3) / 3)
    assert found == pytest.approx(exact, rel=1e-4)
    assert found < 0.01 * density * math.sqrt(frequency[-1] - frequency[0])


def test_sampled_noise_of_a_sloped_spectrum_matches_fine_sampling():
    # Power falling linearly from 4e-16 to 0 V^2/Hz over 0 to 10 GHz, sampled at 5 points
    delay = 0.7 * NS
    coarse = np.linspace(1e3, 10e9, 5)
    fine = np.linspace(1e3, 10e9, 2000001)

    def density(f):
        return np.sqrt(4e-16 * (1 - f / 10e9))

    weight = 2 - 2 * np.cos(2 * math.pi * fine * delay)
    power = density(fine) ** 2 * weight
    exact = math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(fine)))
    assert model.sampled_noise(coarse, density(coarse), delay) == pytest.approx(exact, rel=1e-5)


def test_sampled_noise_refuses_bad_spectra():
    with pytest.raises(ModelError, match="increasing"):
        model.sampled_noise([1e6, 1e6, 2e6], [1e-8] * 3, 1 * NS)
    with pytest.raises(ModelError, match="matching"):
        model.sampled_noise([1e6, 2e6], [1e-8], 1 * NS)
    with pytest.raises(ModelError, match="not positive"):
        model.sampled_noise([1e6, 2e6], [1e-8] * 2, 0.0)


def test_noise_bias_at_the_trip_point_passes():
    model.check_bias("v(xcol.xsa.a) = 4.9768e-01\nv(xcol.xsa.x) = 4.9770e-01\n", VDD)


@pytest.mark.parametrize("log, message", [
    ("v(xcol.xsa.a) = 4.9768e-01\n", "no operating point"),
    ("v(xcol.xsa.a) = 4.9768e-01\nv(xcol.xsa.x) = garbled\n", "no operating point"),
    ("v(xcol.xsa.a) = 4.9768e-01\nv(xcol.xsa.x) = nan\n", "not held"),
    ("v(xcol.xsa.a) = 0.0\nv(xcol.xsa.x) = 1.0\n", "not held"),
])
def test_noise_bias_off_the_trip_point_fails(log, message):
    with pytest.raises(ModelError, match=message):
        model.check_bias(log, VDD)


def test_reads_a_noise_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency         onoise_spectrum  \n 1.0e+03 6.9e-07 \n 1.1e+03 6.5e-07 \n")
    frequency, density = model.read_spectrum(path)
    assert list(frequency) == [1e3, 1.1e3]
    assert list(density) == [6.9e-7, 6.5e-7]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "header"),
    (" frequency inoise_spectrum\n 1e3 1e-7\n 2e3 1e-7\n", "header"),
    (" frequency onoise_spectrum\n 1e3 1e-7\n", "two rows"),
    (" frequency onoise_spectrum\n 1e3 1e-7\n 2e3 x\n", "not a number"),
    (" frequency onoise_spectrum\n 1e3 1e-7\n 2e3 nan\n", "finite"),
])
def test_garbled_noise_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_spectrum(path)


# Trip run

def trip_run(fire_ns=(30.0, 70.0)):
    # 20 mV/ns from 23 ns and from 63 ns, node a following by 0.8
    rbl = [(0.0, 1.0), (23 * NS, 1.0), (40 * NS, 1.0 - 0.02 * 17), (62 * NS, 1.0), (63 * NS, 1.0), (100 * NS, 1.0 - 0.02 * 37)]
    # y sits at 0.4 V in auto-zero and rises after each edge
    node_a = [(time, 0.5 + 0.8 * (value - 1.0)) for time, value in rbl]
    y = [(0.0, 0.4)]
    for rise, fire in zip((22.0, 62.0), fire_ns):
        y += [(rise * NS, 0.4), (rise * NS + 1.5 * NS, 0.5), (rise * NS + 1.6 * NS, 1.0)]
        y += [(fire * NS - 0.05 * NS, 1.0), (fire * NS + 0.05 * NS, 0.0), (fire * NS + 5 * NS, 0.0), (fire * NS + 5.1 * NS, 0.4)]
    return traces({"clk": clock(22 * NS, 62 * NS, high=38 * NS), "xcol.rbl": rbl, "xcol.xsa.a": node_a, "xcol.xsa.y": y},
                  end=100 * NS)


def test_trip_points_on_known_ramps():
    # y falls at 30 ns after 7 ns of ramp, and at 70 ns after 7 ns again
    fast, robust = model.trip_points(trip_run(), VDD, 2)
    assert fast.v_pre == pytest.approx(1.0)
    assert fast.rise == pytest.approx(22 * NS)
    assert fast.fire == pytest.approx(30 * NS)
    assert fast.v_trip == pytest.approx(0.140, rel=1e-6)
    assert robust.v_trip == pytest.approx(0.140, rel=1e-6)


def test_charge_per_volt_on_known_ramp():
    # 0.5 uA at 20 mV/ns is 25 fF
    point = model.trip_points(trip_run(), VDD, 1)[0]
    capacitance, coupling = model.charge_per_volt(trip_run(), point, 0.5e-6)
    assert capacitance == pytest.approx(25e-15, rel=1e-6)
    assert coupling == pytest.approx(0.8, rel=1e-6)


def test_charge_per_volt_refuses_no_current():
    point = model.trip_points(trip_run(), VDD, 1)[0]
    with pytest.raises(ModelError, match="does not fall steadily"):
        model.charge_per_volt(trip_run(), point, -1e-9)


def test_trip_run_without_a_trip_fails():
    with pytest.raises(ModelError, match="never crosses"):
        model.trip_points(trip_run(fire_ns=(30.0,)), VDD, 2)


def test_trip_run_with_too_few_clock_edges_fails():
    with pytest.raises(ModelError, match="1 rising clock edges, 2 needed"):
        model.trip_points(traces({"clk": clock(22 * NS), "xcol.rbl": [(0, 1.0), (50 * NS, 1.0)],
                                  "xcol.xsa.y": [(0, 0.5), (50 * NS, 0.5)]}), VDD, 2)


# Ramp run

def ramp_run(driver_high_before=False):
    # 40 uA on 25 fF is 1.6 V/ns from 1 ns after the edge at 10 ns
    slope = 40e-6 / 25e-15
    start, v_trip = 11 * NS, 0.160
    crossing = start + v_trip / slope
    rbl = [(0.0, 1.0), (start, 1.0), (start + 0.9 / slope, 0.1), (20 * NS, 0.1)]
    low = 1.0 if driver_high_before else 0.0
    driver = [(0.0, low), (crossing + 0.45 * NS, low), (crossing + 0.55 * NS, 1.0), (20 * NS, 1.0)]
    dout = [(0.0, 1.0), (crossing + 0.6 * NS, 1.0), (crossing + 0.7 * NS, 0.0), (20 * NS, 0.0)]
    return traces({"clk": clock(10 * NS), "xcol.rbl": rbl, "xcol.xsa.o": driver, "dout": dout},
                  step=0.001 * NS, end=20 * NS)


def test_ramp_response_on_known_waveforms():
    found = model.ramp_response(ramp_run(), VDD, 0.160, 0)
    assert found.v_pre == pytest.approx(1.0)
    assert found.crossing == pytest.approx(11.1 * NS, rel=1e-9)
    assert found.t_sa == pytest.approx(0.5 * NS, rel=1e-6)
    assert found.t_out == pytest.approx(0.15 * NS, rel=1e-6)


def one_run(dout_high_before=False):
    # DOUT rises 2.4 ns after the clock edge at 10 ns
    low = 1.0 if dout_high_before else 0.0
    dout = [(0.0, low), (12.35 * NS, low), (12.45 * NS, 1.0), (20 * NS, 1.0)]
    return traces({"clk": clock(10 * NS), "dout": dout}, step=0.001 * NS, end=20 * NS)


def test_read_of_one_on_known_waveform():
    assert model.one_response(one_run(), VDD, 0) == pytest.approx(2.4 * NS, rel=1e-6)


def test_read_of_one_after_no_read_of_zero_fails():
    with pytest.raises(ModelError, match="already high"):
        model.one_response(one_run(dout_high_before=True), VDD, 0)


def test_ramp_with_the_driver_input_already_high_fails():
    with pytest.raises(ModelError, match="already high"):
        model.ramp_response(ramp_run(driver_high_before=True), VDD, 0.160, 0)


def test_ramp_that_never_reaches_the_trip_fails():
    with pytest.raises(ModelError, match="never crosses"):
        model.ramp_response(ramp_run(), VDD, 0.950, 0)


# Current run

def current_run(leak=-2e-9, read=(-50e-6, -48e-6), share=0.3e-15):
    # The shared charge is drawn as a 0.2 ns pulse on top of the reference column's current
    pulse = share / (0.2 * NS)
    return traces({
        "i(vread)": [(0, read[0]), (1.0 * NS, read[0]), (4.0 * NS, read[0]), (4.05 * NS, read[1]), (8 * NS, read[1])],
        "i(vleak)": [(0, leak), (8 * NS, leak)],
        "i(vtrip)": [(0, -3e-9), (4.0 * NS, -3e-9), (4.05 * NS, -2e-9), (8 * NS, -2e-9)],
        "i(vref)": [(0, leak), (8 * NS, leak)],
        "i(vshare)": [(0, leak), (1.1 * NS, leak), (1.1001 * NS, leak - pulse), (1.3 * NS, leak - pulse),
                      (1.3001 * NS, leak), (8 * NS, leak)],
    }, step=0.0001 * NS, end=8 * NS)


def test_cell_currents_on_known_waveforms():
    found = model.cell_currents(current_run(), 5.5 * NS)
    assert found.read == pytest.approx({"fast": 50e-6, "robust": 48e-6}, rel=1e-9)
    assert found.leak == pytest.approx(2e-9, rel=1e-9)
    assert found.share_charge == pytest.approx(0.3e-15, rel=1e-3)
    assert found.trip_leak == pytest.approx({"fast": 3e-9, "robust": 2e-9}, rel=1e-9)


def test_current_run_with_reversed_read_current_fails():
    with pytest.raises(ModelError, match="read current at the fast trip level"):
        model.cell_currents(current_run(read=(50e-6, -48e-6)), 5.5 * NS)


def test_current_run_with_bitline_gaining_charge_fails():
    with pytest.raises(ModelError, match="gains"):
        model.cell_currents(current_run(leak=2e-9), 5.5 * NS)


def test_share_window_beyond_the_run_fails():
    with pytest.raises(ModelError, match="outside the run"):
        model.cell_currents(current_run(), 9 * NS)


# Access path

def expected_reads(tmp_path):
    reads = [{"cycle": 0, "rise_ns": 10.0, "fall_ns": 20.0, "next_rise_ns": 30.0, "address": 0, "mode": 0, "word": "0x0000"},
             {"cycle": 1, "rise_ns": 30.0, "fall_ns": 40.0, "next_rise_ns": 50.0, "address": 1, "mode": 0, "word": "0xFFFF"},
             {"cycle": 2, "rise_ns": 50.0, "fall_ns": 60.0, "next_rise_ns": 70.0, "address": 0, "mode": 0, "word": "0x0000"},
             {"cycle": 3, "rise_ns": 70.0, "fall_ns": 80.0, "next_rise_ns": 90.0, "address": 1, "mode": 1, "word": "0xFFFF"},
             {"cycle": 4, "rise_ns": 90.0, "fall_ns": 100.0, "next_rise_ns": 110.0, "address": 0, "mode": 1, "word": "0x0000"}]
    path = tmp_path / "expected.json"
    path.write_text(json.dumps({"reads": reads}))
    return load_expected(path)


def access_run(reads, drop=None, lag=0.0):
    # CLK to column clock 1.2 ns, column clock to RWL 0.3 ns, RWL high 4 ns,
    # DOUT after 2.0 ns on reads of 1 and 2.3 ns (fast) or 2.5 ns (robust) on reads of 0;
    # the output stage opens 1.8 ns after each edge;
    # the analog CLK copy lags the digital edge by `lag`
    rises = [read["rise_ns"] * NS for read in reads]
    wordlines = {"rwl0": [(0, 0.0)], "rwl1": [(0, 0.0)]}
    dout = [(0, 1.0)]
    opening = [(0, 0.0)]
    for read in reads:
        rise = read["rise_ns"] * NS
        wordline = wordlines[f"rwl{read['address']}"]
        wordline += [(rise + 1.45 * NS, 0.0), (rise + 1.55 * NS, VDD), (rise + 5.45 * NS, VDD), (rise + 5.55 * NS, 0.0)]
        value = read["word_value"] & 1
        delay = 2.0 if value else (2.3 if read["mode"] == 0 else 2.5)
        dout += [(rise + delay * NS - 0.05 * NS, 1.0 - value), (rise + delay * NS + 0.05 * NS, float(value))]
        opening += [(rise + 1.75 * NS, 0.0), (rise + 1.85 * NS, VDD), (rise + 5.95 * NS, VDD), (rise + 6.05 * NS, 0.0)]
    columns = {"clk": clock(*[rise + lag for rise in rises]), "clk_b": clock(*[rise + 1.2 * NS for rise in rises]),
               "dout": dout, "open": opening, **wordlines}
    if drop:
        del columns[drop]
    return traces(columns, end=112 * NS)


def test_access_path_on_known_waveforms(tmp_path):
    reads = expected_reads(tmp_path)
    path = model.access_path(access_run(reads), reads, VDD)
    assert path.transistor == pytest.approx({"fast": 2.3 * NS, "robust": 2.5 * NS}, rel=1e-6)
    assert path.read_zero == pytest.approx({"fast": 2.3 * NS, "robust": 2.5 * NS}, rel=1e-6)
    assert path.t_wl == pytest.approx({"fast": 1.5 * NS, "robust": 1.5 * NS}, rel=1e-6)
    assert path.t_open == pytest.approx({"fast": 1.8 * NS, "robust": 1.8 * NS}, rel=1e-6)
    assert path.t_clock == pytest.approx({"fast": 1.2 * NS, "robust": 1.2 * NS}, rel=1e-6)
    assert path.wordline_offset == pytest.approx(0.3 * NS, rel=1e-6)
    assert path.window == pytest.approx(4.3 * NS, rel=1e-6)
    assert path.wordline_high == pytest.approx(4.0 * NS, rel=1e-6)


@pytest.mark.parametrize("lag", [0.05, 0.2])
def test_access_path_times_the_wordline_from_the_digital_edge(tmp_path, lag):
    reads = expected_reads(tmp_path)
    path = model.access_path(access_run(reads, lag=lag * NS), reads, VDD)
    assert path.t_wl == pytest.approx({"fast": 1.5 * NS, "robust": 1.5 * NS}, rel=1e-6)
    assert path.transistor == pytest.approx({"fast": 2.3 * NS, "robust": 2.5 * NS}, rel=1e-6)


def test_access_path_without_a_wordline_trace_fails(tmp_path):
    reads = expected_reads(tmp_path)
    with pytest.raises(ModelError, match="no trace rwl1"):
        model.access_path(access_run(reads, drop="rwl1"), reads, VDD)


def test_access_path_without_a_read_of_1_in_a_mode_fails(tmp_path):
    # Cycles 0 to 2 are fast reads; keep cycle 4, the robust read of 0, alone
    reads = expected_reads(tmp_path)
    reads = reads[:3] + reads[4:]
    with pytest.raises(ModelError, match="no timed read of 0 and of 1 in mode robust"):
        model.access_path(access_run(reads), reads, VDD)


def test_read_of_one_waits_for_the_output_stage():
    # the output stage opens last, then the amplifier is last
    assert model.access_time_one(1.8 * NS, 0.2 * NS, 0.8 * NS, 1.0 * NS) == pytest.approx(2.0 * NS)
    assert model.access_time_one(1.8 * NS, 0.2 * NS, 0.8 * NS, 1.5 * NS) == pytest.approx(2.3 * NS)


def test_access_path_without_a_read_of_0_in_a_mode_fails(tmp_path):
    reads = expected_reads(tmp_path)[:4]
    with pytest.raises(ModelError, match="no timed read of 0 and of 1 in mode robust"):
        model.access_path(access_run(reads), reads, VDD)


# Block results on disk

@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (" time v(clk) v(xcol.rbl)\n 0 0 1\n 1e-9 1 1\n", "missing trace"),
    (" time v(clk) v(xcol.rbl) v(xcol.xsa.y)\n 0 0 1 0.5\n 1e-9 1 1 garbled\n", "not a number"),
])
def test_missing_or_garbled_block_result_fails(tmp_path, text, message):
    path = tmp_path / "trip.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_traces(path, ["time", "clk", "xcol.rbl", "xcol.xsa.y"])


@pytest.mark.parametrize("column, header", [
    (FLAT, " time v(clk) v(xcol.rbl) v(xcol.xsa_y)\n"),
    (HIERARCHICAL, " time v(clk) v(xcol.rbl) v(xcol.xsa.y)\n"),
    (None, " time v(clk) v(xcol.rbl) v(xcol.xsa.y)\n"),
])
def test_column_traces_come_back_under_hierarchical_names(tmp_path, column, header):
    path = tmp_path / "trip.txt"
    path.write_text(header + " 0 0 1 0.5\n 1e-9 1 1 0.4\n")
    found = model.read_traces(path, ["time", "clk", "xcol.rbl", "xcol.xsa.y"], column)
    assert list(found["xcol.xsa.y"]) == [0.5, 0.4]
    assert list(found) == ["time", "clk", "xcol.rbl", "xcol.xsa.y"]


def test_flat_trace_read_by_its_hierarchical_spelling_fails(tmp_path):
    path = tmp_path / "trip.txt"
    path.write_text(" time v(xcol.xsa.y)\n 0 0.5\n 1e-9 0.4\n")
    with pytest.raises(ModelError, match="missing trace.*xcol.xsa_y"):
        model.read_traces(path, ["time", "xcol.xsa.y"], FLAT)


def test_flat_column_without_a_traced_node_fails(tmp_path):
    column = Column((CASES / "column_flat.spice").read_text().replace("xsa_o", "xsa_out"))
    with pytest.raises(NetlistError, match="no node xsa_o"):
        model.read_traces(tmp_path / "ramp.txt", ["time", "xcol.xsa.o"], column)


# Decks

@pytest.mark.parametrize("name", ["trip", "current", "ramp", "noise"])
def test_flat_model_decks_name_the_column_nodes_with_underscores(name):
    print(f"model: model_{name}.sp on the flat case")
    template = (ROOT / "benches" / f"model_{name}.sp").read_text()
    text = FLAT.deck(template)
    body = "\n".join(line for line in text.split("\n")[1:] if not line.startswith("*"))
    assert not re.search(r"\bx(col|read|leak|share|ref|trip)\.x\w+\.", body)
    assert HIERARCHICAL.deck(template) == template
    if name == "current":
        assert "v(xshare.xb0_rmid)=0" in text and "vread xread.rbl 0" in text
    else:
        assert "xcol.xb0_q" in text and "xcol.xsa_" in text


def test_access_deck_names_the_flat_column_nodes():
    netlist = "\n".join(f".subckt {cell} a b\n.ends" for cell in
                        ("santrip_rowdec", "santrip_ctrl", "santrip_write", "santrip_phase"))
    deck = FLAT.deck(model.access_deck(ROOT, netlist + "\n" + (CASES / "column_flat.spice").read_text()))
    assert "v(xcol.xb15_qb)=0" in deck and "v(xcol.xsa_x)" in deck and "v(xcol.xsa.x)" not in deck


def test_noise_bias_of_a_flat_column_passes():
    model.check_bias("v(xcol.xsa_a) = 4.9768e-01\nv(xcol.xsa_x) = 4.9770e-01\n", VDD, FLAT)
    with pytest.raises(ModelError, match="no operating point"):
        model.check_bias("v(xcol.xsa.a) = 4.9768e-01\nv(xcol.xsa.x) = 4.9770e-01\n", VDD, FLAT)


def test_fill_replaces_every_placeholder():
    assert model.fill("a {{x}} b {{y}} {vdd}", {"x": 1, "y": "two"}) == "a 1 b two {vdd}"


@pytest.mark.parametrize("values", [{"x": 1}, {"x": 1, "y": 2, "z": 3}])
def test_fill_refuses_a_missing_or_unused_value(values):
    with pytest.raises(ModelError, match="template wants"):
        model.fill("{{x}} {{y}}", values)


HEADER = """* run at tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 num_threads=1
.temp -40
"""


def test_header_switches_mismatch_on_and_off():
    mismatch = model.header_variant(HEADER, mismatch=True)
    for section in ("mos_tt_mismatch\n.lib /pdk/models/cornerMOShv.lib mos_tt_mismatch", "res_wcs_mismatch",
                    "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in mismatch
    assert "dio_tt\n" in mismatch and "dio_tt_mismatch" not in mismatch
    assert model.header_variant(mismatch, mismatch=False) == HEADER
    assert model.header_variant(HEADER, mismatch=False) == HEADER


def test_header_takes_a_seed_in_place_of_its_own():
    sample = model.header_variant(HEADER, mismatch=True, seed=7)
    assert ".option seed=7 num_threads=1\n" in sample
    assert "seed=1" not in sample
    bare = model.header_variant(HEADER.replace(".option seed=1 num_threads=1\n", ""), mismatch=True, seed=7)
    assert bare.startswith(".option seed=7\n")


def test_header_without_kit_libraries_fails():
    with pytest.raises(ModelError, match="no kit corner library"):
        model.header_variant(".temp 27\n.param vdd=1.0\n", mismatch=True)


def test_access_deck_takes_its_cells_from_the_netlist():
    netlist = "\n".join(f".subckt {cell} a b\n.ends" for cell in
                        ("santrip_rowdec", "santrip_ctrl", "santrip_write", "santrip_phase", "santrip_column"))
    deck = model.access_deck(ROOT, netlist)
    assert "../cells" not in deck and "$ROOT" not in deck
    assert 'sim_args=["./sequencer.vvp"]' in deck
    assert f".include {ROOT}/build/access/stimulus.inc" in deck
    assert set(model.PLACEHOLDER.findall(deck)) == {"header", "netlist", "stdcells", "params", "output"}
    assert "wrdata {{output}} v(clk) v(dout) v(clk_b) v(rwl0) v(rwl1)" in deck


def test_access_deck_refuses_a_netlist_without_the_column():
    netlist = "\n".join(f".subckt {cell} a b\n.ends" for cell in ("santrip_rowdec", "santrip_ctrl", "santrip_write"))
    with pytest.raises(ModelError, match="lacks .*santrip_column"):
        model.access_deck(ROOT, netlist)


def test_every_template_has_the_placeholders_the_model_fills():
    for name in ("trip", "ramp", "noise", "current"):
        wanted = set(model.PLACEHOLDER.findall((ROOT / "benches" / f"model_{name}.sp").read_text()))
        assert {"header", "netlist", "params", "output"} <= wanted <= {"header", "netlist", "stdcells", "params", "output"}


# Environment and runs

def environment(tmp_path, **changes):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    stdcells = tmp_path / "pdk" / model.STDCELLS
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text("* cells\n")
    found = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
             "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.0", "PDK_ROOT": str(tmp_path / "pdk"),
             "SPICE_USERINIT_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "-40"}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


def test_environment_of_a_command_bench_is_read(tmp_path):
    setup = model.setup_from_environment(environment(tmp_path))
    assert setup.vdd == 1.0
    assert setup.header == HEADER
    assert setup.label == "tt, 1.0 V, -40 C"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST not set"),
    ({"SPICE_USERINIT_DIR": None}, "SPICE_USERINIT_DIR not set"),
    ({"SIGNOFF_VDD": "one"}, "not a number"),
    ({"SIGNOFF_VDD": "-1"}, "not a supply"),
])
def test_incomplete_environment_fails(tmp_path, changes, message):
    with pytest.raises(ModelError, match=message):
        model.setup_from_environment(environment(tmp_path, **changes))


def test_start_file_without_one_thread_fails(tmp_path):
    found = environment(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    with pytest.raises(ModelError, match="num_threads=1"):
        model.setup_from_environment(found)


def test_command_without_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("xsa_y", "xsa_q"), "no node xsa_y"),
    (("xb3_q ", "xb3_p "), "no node xb3_q"),
])
def test_command_on_a_flat_column_without_a_probed_node_exits_non_zero(tmp_path, monkeypatch, capsys, change, message):
    found = environment(tmp_path)
    (tmp_path / "cells.spice").write_text((CASES / "column_flat.spice").read_text().replace(*change))
    for name, value in found.items():
        monkeypatch.setenv(name, value)
    assert model.main([]) == 1
    captured = capsys.readouterr()
    assert "flat santrip_column" in captured.out and message in captured.err
    assert not list(tmp_path.glob("*.sp"))


def tiny_setup(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return model.Setup(tmp_path, "", tmp_path / "cells.spice", tmp_path / "cells.spice", 1.0, "test")


DIVIDER = """Divider
{{header}}
.include {{netlist}}
{{params}}
v1 in 0 1
r1 in out {r_top}
r2 out 0 1k
.tran 1n 10n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {{output}} v(out)
.endc
.end
"""


def test_simulate_runs_a_deck_and_returns_its_traces(tmp_path):
    output = model.simulate(tiny_setup(tmp_path), "divider", DIVIDER, model.parameters(r_top=3e3))
    found = model.read_traces(output, ["time", "out"])
    assert found["out"][-1] == pytest.approx(0.25)


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    broken = DIVIDER.replace("r2 out 0 1k", "x2 out 0 no_such_cell")
    with pytest.raises(ModelError, match="ngspice on broken.sp"):
        model.simulate(tiny_setup(tmp_path), "broken", broken, model.parameters(r_top=3e3))


def test_simulate_refuses_parameters_the_template_cannot_take(tmp_path):
    with pytest.raises(ModelError, match="no {{params}}"):
        model.simulate(tiny_setup(tmp_path), "divider", DIVIDER.replace("{{params}}\n", ""), ".param r_top=1k")
