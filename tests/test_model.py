# ----------------------------------------------------------------------------
# test_model.py : Verilog-A model, its fits and its bench's decks
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.data import MeasureError
from measure.model import cases, record_pin, worst
from measure.model_codes import write_record
from measure.model_duty import STEP, write_steps
from measure.model_nets import buffer_devices, joined, level_lines, mirror_net
from measure.model_spice import inline, printed, pwl_source, run, set_parameters
from measure.reference import LSB, VREFH, VREFL, ideal_output
from model import fit

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.inc"
IDEAL = [2.0 ** bit / 256 for bit in range(8)]
THERMAL = 0.025852
CARD_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)$")

# g_floor of the model, which the card leaves at its default
G_FLOOR = 1e-9


# ==================================================================== the model

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "illico_dac.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "illico_dac.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def deck(library, body, analysis, code=128, card=f'.include "{PARAMETERS}"'):
    """Supplies, references, a bias source that is off, the code at DVDD levels and the model."""
    bits = "\n".join(f"vd{bit}  d{bit}  0  {{vdd_core*{code >> bit & 1}}}" for bit in range(8))
    return f"""* model test
.param vdd=3.3 vdd_core=1.2
{card}
vavdd   avdd   0  {{vdd}}
vdvdd   dvdd   0  {{vdd_core}}
vrefh   vrefh  0  {VREFH}
vrefl   vrefl  0  {VREFL}
vsup    avdd_bias  0  {{vdd}}
rsource avdd_bias  ibias  10meg
{bits}
ndut avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout illico_dac_fit
{body}
.control
pre_osdi {library}
set num_threads=1
{analysis}
.endc
.end
"""


def node_values(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", output)}


def test_powered_down_operating_point_is_regular(library, tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    body = """ven     en     0  0
vboost  boost  0  0
vload   held   0  1.0
rload   vout   held  50k
"""
    output = run(deck(library, body, "op\nprint all\nprint i(vavdd)"), tmp_path, "powerdown", regular=True)
    values = node_values(output)
    assert values["vout"] == pytest.approx(1.0, abs=1e-6)
    assert values["i(vavdd)"] == pytest.approx(0.0, abs=1e-12)
    # The mirror gates rest just above off, where their current is the
    # residual of about 1e-9
    for state in ("bias2", "bias3", "bias4", "boost2", "boost3", "boost4"):
        assert values[f"ndut#{state}"] == pytest.approx(0.0, abs=1e-8)
    for gate in ("bias_gate", "boost_gate"):
        assert 0.0 <= values[f"ndut#{gate}"] < 0.05
    # The tail rests where the pair's leakage leaves it, the rest at AVSS
    assert values["ndut#tail"] == pytest.approx(model_card(PARAMETERS)["v_tail_off"], abs=1e-6)
    assert values["ndut#x"] == pytest.approx(0.0, abs=1e-6)
    assert values["ndut#zc"] == pytest.approx(0.0, abs=1e-6)
    assert values["ndut#zg"] == pytest.approx(0.0, abs=1e-6)
    assert values["ndut#vdac"] == pytest.approx(ideal_output(128), abs=0.1 * LSB)


def model_card(path):
    """Parameters of the .model card in path, by name."""
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*") or line.startswith(".model "):
            continue
        match = CARD_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a parameter line")
        parameters[match[1]] = float(match[2])
    return parameters


def bias_scale(card, pin):
    """The model's bias scale s at a settled pin voltage: the pin current over i_pin_nom."""
    return pin / card["r_pin"] / card["i_pin_nom"]


def test_wake_settles_at_mid_scale(library, tmp_path, monkeypatch):
    # The pin carries about 4.26 uA, below i_pin_nom, so that a branch left
    # unscaled by s shows in the supply current. The boost is released at
    # 2 us and by 30 us has fallen below 1 % of its boosted value.
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    body = """ven     en     0  pwl(0 0 1u 0 1.002u 1.2)
vboost  boost  0  pwl(0 0 1u 0 1.002u 1.2 2u 1.2 2.002u 0)
rload   vout   0  50k
cload   vout   0  20p
isource avdd_bias ibias pwl(0 0 1u 0 1.1u 4u)
"""
    analysis = """tran 2n 30u 0 20n
meas tran v_off find v(vout) at=0.9u
meas tran v_end find v(vout) at=30u
meas tran x_end find v(ndut#x) at=30u
meas tran b_end find v(ndut#boost4) at=30u
meas tran pin_boosted find v(ibias) at=1.9u
meas tran pin_end find v(ibias) at=30u
meas tran i_boosted find i(vavdd) at=1.9u
meas tran i_released find i(vavdd) at=30u"""
    output = run(deck(library, body, analysis), tmp_path, "wake", regular=True)
    values = printed(output, ["v_off", "v_end", "x_end", "b_end", "pin_boosted", "pin_end", "i_boosted",
                              "i_released"])
    card = model_card(PARAMETERS)
    assert values["v_off"] == pytest.approx(0.0, abs=1e-6)

    # Supply current
    # AVDD feeds only the quiet current, the tail and the output stage's
    # source, each i_nom x (s + (boost - 1) b). Their headroom factors are 1
    # within 1e-12 here, so the sum holds to the simulator's reltol. While
    # BOOST is high b has settled at s, as the boost's target is the pin scale.
    branches = ("quiet", "tail", "source")
    nominal = sum(card[f"i_{branch}_nom"] for branch in branches)
    boost = sum((card[f"{branch}_boost"] - 1.0) * card[f"i_{branch}_nom"] for branch in branches)
    boosted = bias_scale(card, values["pin_boosted"])
    settled = bias_scale(card, values["pin_end"])
    assert settled == pytest.approx((4e-6 + (3.3 - values["pin_end"]) / 10e6) / card["i_pin_nom"], rel=1e-3)
    assert 0.0 <= values["b_end"] < 0.01 * settled
    assert -values["i_boosted"] == pytest.approx(boosted * (nominal + boost), rel=1e-3)
    assert -values["i_released"] == pytest.approx(settled * nominal + values["b_end"] * boost, rel=1e-3)

    # Settled output
    # At X the pair's gm1 (vdac + vos - vout) meets gm1 / gain1 (v_x - v_x_rest),
    # so VOUT stands at the code's voltage from the bit weights plus vos plus
    # X's departure over gain1. The floor conductance on X and on the
    # mirror's gate, each node below 1 V, moves it by at most 2 g_floor / gm1.
    code = 128
    weights = sum(card[f"weight{bit}"] for bit in range(8) if code >> bit & 1)
    expected = (VREFL + (VREFH - VREFL) * weights + card["vos"]
                + (values["x_end"] - card["v_x_rest"]) / card["gain1"])
    gm1 = card["gm1_nom"] * settled ** card["gm1_exp"]
    assert values["v_end"] == pytest.approx(expected, abs=2 * card.get("g_floor", G_FLOOR) / gm1)


@pytest.mark.parametrize("code", [0, 128, 255])
def test_start_charge_lifts_zc(library, tmp_path, monkeypatch, code):
    # With VOUT held at 0 V, zc takes AVDD times the stepped plates over all
    # that hangs on it, within 10 ns of EN, before the nulling MOS has
    # moved much of the charge to X
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    body = """ven     en     0  pwl(0 0 1u 0 1.002u 1.2)
vboost  boost  0  0
vload   vout   0  0
"""
    analysis = """tran 0.2n 1.02u 0 0.2n
meas tran zc_off find v(ndut#zc) at=0.99u
meas tran zc_on find v(ndut#zc) at=1.012u"""
    output = run(deck(library, body, analysis, code), tmp_path, "start", regular=True)
    values = printed(output, ["zc_off", "zc_on"])
    card = model_card(PARAMETERS)
    plates = {bit: card[f"c_pre{bit}"] for bit in (5, 6, 7)}
    stepped = card["c_preb"] + sum(value for bit, value in plates.items() if not code >> bit & 1)
    total = card["cc"] + card["c_preb"] + sum(plates.values())
    assert values["zc_off"] == pytest.approx(0.0, abs=1e-6)
    assert values["zc_on"] == pytest.approx(3.3 * stepped / total, rel=0.03)


# ===================================================================== ladder

@pytest.mark.parametrize("code", [128, 1, 255])
def test_ideal_weights_give_the_ideal_vdac(library, tmp_path, monkeypatch, code):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    body = "ven  en  0  0\nvboost  boost  0  0\nrload  vout  0  50k\n"
    card = ".model illico_dac_fit illico_dac"
    output = run(deck(library, body, "op\nprint all", code, card), tmp_path, f"code{code}", regular=True)
    assert node_values(output)["ndut#vdac"] == pytest.approx(ideal_output(code), abs=0.01 * LSB)


def test_weights_from_single_bits():
    bits = [(VREFL + (VREFH - VREFL) * weight, VREFH, VREFL) for weight in IDEAL]
    assert np.allclose(fit.ladder_weights(bits), IDEAL, rtol=1e-12)
    bits[7] = (VREFL + (VREFH - VREFL) * 2 / 3, VREFH, VREFL)
    assert fit.ladder_weights(bits)[7] == pytest.approx(2 / 3)


@pytest.mark.parametrize("bits", [
    [(0.5, 1.7, 0.2)] * 7,
    [(0.5, 0.2, 1.7)] * 8,
    [(1.8, 1.7, 0.2)] * 8,
])
def test_garbled_ladder_fails(bits):
    with pytest.raises(MeasureError):
        fit.ladder_weights(bits)


def test_output_resistance():
    assert fit.output_resistance(0.95, 0.925, 1e-6) == pytest.approx(25e3)
    with pytest.raises(MeasureError):
        fit.output_resistance(0.925, 0.95, 1e-6)


# ======================================================================= bias

def test_power_exponent_in_both_orders():
    assert fit.power_exponent(1.0, 2.0, 4.0) == pytest.approx(0.5)
    assert fit.power_exponent(2.0, 1.0, 4.0) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        fit.power_exponent(1.0, 2.0, 1.0)
    with pytest.raises(MeasureError):
        fit.power_exponent(0.0, 2.0, 4.0)


def synthetic_cascade(first, rest, rising=True, stop=0.8e-6, step=0.5e-9, edge=0.1e-6):
    """A cascade's response to a step at edge, and its 10%, 50% and 90% times."""
    t = np.arange(0, stop, step)
    target = (t >= edge) if rising else (t < edge)
    value = fit.cascade(t, target.astype(float), first, rest, fit.SWING, 0.0 if rising else 1.0)
    before, after = (0.0, 1.0) if rising else (1.0, 0.0)
    return t, target.astype(float), fit.passing_times(t, value, edge, before, after)


def test_plain_lags_pass_their_erlang_times():
    # Four equal lags from a step: 10%, 50% and 90% at 1.745, 3.672 and 6.681 tau
    t = np.arange(0, 2e-6, 0.1e-9)
    value = np.where(t >= 0.1e-6, 1.0, 0.0)
    for _ in range(4):
        value = fit.plain_lag(t, value, 50e-9)
    times = fit.passing_times(t, value, 0.1e-6, 0.0, 1.0)
    assert times == pytest.approx(np.array([1.745, 3.672, 6.681]) * 50e-9, rel=2e-3)


def test_mirror_delays_then_rises_fast():
    # Rising, the mirror's gate slews by swing - ln 10 before its current
    # passes 10% of a step
    t, _, times = synthetic_cascade(5e-9, 1e-12)
    assert times[0] == pytest.approx((fit.SWING - math.log(10)) * 5e-9, rel=0.02)
    assert (times[2] - times[0]) / times[1] < 0.5


@pytest.mark.parametrize("first, rest", [(6e-9, 13e-9), (4e-9, 4.5e-9), (12e-9, 26e-9)])
def test_rising_cascade_is_fitted_back(first, rest):
    t, target, times = synthetic_cascade(first, rest)
    found_first, found_rest, fitted = fit.fit_cascade(t, target, times, 0.1e-6, fit.SWING)
    assert found_first == pytest.approx(first, rel=0.03)
    assert found_rest == pytest.approx(rest, rel=0.03)
    assert fitted == pytest.approx(times, rel=0.01)


def test_falling_cascade_is_fitted_back():
    t, target, times = synthetic_cascade(3.5e-6, 50e-9, rising=False, stop=30e-6, step=10e-9)
    first, rest, _ = fit.fit_cascade(t, target, times, 0.1e-6, fit.SWING, rising=False)
    assert first == pytest.approx(3.5e-6, rel=0.03)
    assert rest == pytest.approx(50e-9, rel=0.1)


def test_rise_and_release_are_told_apart():
    # The same lags give other times rising and falling, so a swapped edge
    # cannot fit back to the same constants
    _, _, rising = synthetic_cascade(6e-9, 13e-9)
    _, _, falling = synthetic_cascade(6e-9, 13e-9, rising=False)
    assert not np.allclose(rising, falling, rtol=0.1)


@pytest.mark.parametrize("times", [[1e-7, 2e-7], [2e-7, 1e-7, 3e-7], [0.0, 1e-7, 2e-7], [1e-7, 1e-7, 2e-7]])
def test_garbled_block_times_fail(times):
    t, target, _ = synthetic_cascade(6e-9, 13e-9)
    with pytest.raises(MeasureError):
        fit.fit_cascade(t, target, times, 0.1e-6, fit.SWING)


def test_times_beyond_the_data_fail():
    t, target, times = synthetic_cascade(6e-9, 13e-9, stop=0.4e-6)
    with pytest.raises(MeasureError):
        fit.fit_cascade(t, target, times * 10, 0.1e-6, fit.SWING)


def test_step_that_never_arrives_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        fit.passing_times(t, np.full_like(t, 0.2), 1e-7, 0.0, 1.0)
    with pytest.raises(MeasureError):
        fit.passing_times(t, t, 1e-7, 1.0, 1.0)


def test_charging_capacitance():
    t = np.linspace(0, 100e-9, 1001)
    current = np.full_like(t, 5e-6)
    voltage = 0.2 + 5e-6 / 0.16e-12 * t
    assert fit.charging_capacitance(t, current, voltage, 10e-9, 60e-9) == pytest.approx(0.16e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.charging_capacitance(t, current, voltage[::-1], 10e-9, 60e-9)


def test_tail_node_law():
    rest, slope = fit.tail_node((1.676, 0.9496), (1.719, 0.9500), 1.5, 0.098)
    assert rest == pytest.approx(1.676 - 0.9496 + 0.098 * math.log(2))
    assert slope == pytest.approx((1.719 - 0.95 - 1.676 + 0.9496) / math.log(1.5))
    with pytest.raises(MeasureError):
        fit.tail_node((1.719, 0.95), (1.676, 0.95), 1.5, 0.098)
    with pytest.raises(MeasureError):
        fit.tail_node((1.676, 0.95), (1.719, 0.95), 1.0, 0.098)


# ====================================================================== cases

def test_twelve_named_cases():
    names = [case[0] for case in cases()]
    assert len(names) == len(set(names)) == 12
    assert "code255_boost0_before" in names and "code0_boost2_after" in names
    assert all(re.fullmatch(r"[A-Za-z_]\w*", f"wake_error_{name}_pct") for name in names)


def test_worst_case_in_both_orders():
    errors = {"code0_boost0_before": 1.5, "code128_boost2_after": -4.25, "code255_boost0_after": 3.0}
    assert worst(errors) == ("code128_boost2_after", 4.25)
    assert worst(dict(reversed(list(errors.items())))) == ("code128_boost2_after", 4.25)
    assert worst({"a": 2.0, "b": -1.0}) == ("a", 2.0)
    assert worst({"b": -1.0, "a": 2.0}) == ("a", 2.0)
    with pytest.raises(MeasureError):
        worst({})


# ===================================================================== buffer

def test_slew_rate_past_the_input_kick():
    t = np.linspace(0, 2e-6, 20001)
    start = 2e-7
    v = np.where(t < start, 1.6, np.maximum(1.5 - 2e6 * (t - start), 0.3))
    v[(t >= start) & (t < start + 5e-9)] = 1.5 - 3e7 * (t[(t >= start) & (t < start + 5e-9)] - start)
    assert fit.slew_rate(t, v, start) == pytest.approx(2e6, rel=5e-3)


def test_rising_output_fails_as_a_slew():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        fit.slew_rate(t, np.linspace(0.3, 1.6, 1001), 1e-7)


def test_unity_gain_frequency_of_a_one_pole_loop():
    frequency = np.logspace(1, 8, 141)
    gain = 1e4 / (1 + 1j * frequency / 180.0)
    assert fit.unity_gain_frequency(frequency, gain) == pytest.approx(1.8e6, rel=0.01)
    with pytest.raises(MeasureError):
        fit.unity_gain_frequency(frequency, np.full(frequency.size, 20.0))


def synthetic_nodes(gm2=8.5e-4, conductance=7e-6, gm1=5.7e-5, x_conductance=3e-7, c_x=1.1e-12, rz=6.3e3, cc=5e-12,
                    c_x_out=0.0):
    """Node phasors of the buffer's loop that satisfy the currents at OUT, X and ZC."""
    frequency = np.logspace(4, 7, 31)
    w = 2 * np.pi * frequency
    generator = np.random.default_rng(7)
    v_diff = generator.normal(size=w.size) + 1j * generator.normal(size=w.size)
    i_inject = 1e-6 * (generator.normal(size=w.size) + 1j * generator.normal(size=w.size))
    # X, ZC and OUT solved together from the three node equations
    v_x, v_zc, v_out = [], [], []
    for k, omega in enumerate(w):
        y_cc, g_z, y_xo = 1j * omega * cc, 1 / rz, 1j * omega * c_x_out
        matrix = np.array([
            [x_conductance + 1j * omega * c_x + g_z + y_xo, -g_z, -y_xo],
            [-g_z, g_z + y_cc, -y_cc],
            [gm2 - y_xo, -y_cc, 1 / 50e3 + conductance + 1j * omega * 20e-12 + y_cc + y_xo],
        ])
        rhs = np.array([-gm1 * v_diff[k], 0, i_inject[k]])
        x, zc, out = np.linalg.solve(matrix, rhs)
        v_x.append(x)
        v_zc.append(zc)
        v_out.append(out)
    return frequency, v_diff, np.array(v_x), np.array(v_zc), np.array(v_out), i_inject


def test_output_stage_recovers_gm2_and_conductance():
    frequency, _, v_x, v_zc, v_out, i_inject = synthetic_nodes()
    gm2, conductance = fit.output_stage(frequency, v_out, v_x, v_zc, i_inject, 5e-12, 1 / 50e3, 20e-12, (1e4, 1e7))
    assert gm2 == pytest.approx(8.5e-4, rel=1e-6)
    assert conductance == pytest.approx(7e-6, rel=1e-6)


def test_node_x_and_nulling_resistance():
    frequency, v_diff, v_x, v_zc, v_out, _ = synthetic_nodes()
    conductance, capacitance = fit.first_stage_node(frequency, v_diff, v_x, v_zc, v_out, 5e-12, (1e4, 1e7))
    assert conductance == pytest.approx(3e-7, rel=1e-6)
    assert capacitance == pytest.approx(1.1e-12, rel=1e-6)
    assert fit.nulling_resistance(frequency, v_x, v_zc, v_out, 5e-12, 1e5) == pytest.approx(6.3e3, rel=1e-9)


def test_output_stage_band_too_narrow_fails():
    frequency, _, v_x, v_zc, v_out, i_inject = synthetic_nodes()
    with pytest.raises(MeasureError):
        fit.output_stage(frequency, v_out, v_x, v_zc, i_inject, 5e-12, 1 / 50e3, 20e-12, (1e5, 1.5e5))


def test_node_x_without_its_coupling_to_the_output():
    # 0.6 pF from X to OUT is taken out before the fit; left in, it shows
    # as capacitance to ground
    frequency, v_diff, v_x, v_zc, v_out, _ = synthetic_nodes(c_x=0.4e-12, c_x_out=0.6e-12)
    _, capacitance = fit.first_stage_node(frequency, v_diff, v_x, v_zc, v_out, 5e-12, (1e4, 1e7),
                                          ((0.6e-12, v_out),))
    assert capacitance == pytest.approx(0.4e-12, rel=1e-6)
    _, lumped = fit.first_stage_node(frequency, v_diff, v_x, v_zc, v_out, 5e-12, (1e4, 1e7))
    assert lumped > 0.8e-12


def test_ekv_fit_recovers_its_curve():
    specific, threshold, slope = 27e-6, 0.59, 1.25
    points = []
    for current in (50e-6, 220e-6):
        q = math.sqrt(current / specific)
        v = threshold + 2 * slope * THERMAL * math.log(math.expm1(q))
        points.append((v, current, fit.ekv_gm(current, specific, slope, THERMAL)))
    found = fit.ekv_fit(points[0], points[1], THERMAL)
    assert found == pytest.approx((specific, threshold, slope), rel=1e-3)
    with pytest.raises(MeasureError):
        fit.ekv_fit(points[1], points[0], THERMAL)


def test_sink_saturation_recovers_its_width():
    points = []
    for saturated, width in ((76e-6, 0.07), (157e-6, 0.075)):
        points.append((0.2, saturated / width / math.cosh(0.2 / width) ** 2, saturated))
    found, each = fit.sink_saturation(points)
    assert each == pytest.approx([0.07, 0.075], rel=1e-6)
    assert found == pytest.approx(math.sqrt(0.07 * 0.075), rel=1e-6)
    # A conductance that no width gives fails
    with pytest.raises(MeasureError):
        fit.sink_saturation([(0.2, 2e-3, 76e-6)])


# ====================================================================== decks

def test_set_parameters_once():
    text = ".param boost_on=0\n.param code=128 bias_scale=1\n"
    assert set_parameters(text, {"code": 7}) == ".param boost_on=0\n.param code=7 bias_scale=1\n"
    with pytest.raises(MeasureError):
        set_parameters(text, {"missing": 1})
    with pytest.raises(MeasureError):
        set_parameters(text + ".param code=3\n", {"code": 7})


def test_missing_include_fails():
    with pytest.raises(MeasureError):
        inline(".include $ROOT/benches/model/none.inc\n")


def test_pwl_source_keeps_edges_and_ends():
    t = np.linspace(0, 10e-9, 11)
    v = np.where(t >= 5e-9, 1.2, 0.0)
    lines = pwl_source("ven", "en", t, v).splitlines()
    points = [tuple(float(word) for word in line.split()[1:]) for line in lines[1:-1]]
    assert points == [(0.0, 0.0), (4e-9, 0.0), (5e-9, 1.2), (10e-9, 1.2)]
    with pytest.raises(MeasureError):
        pwl_source("ven", "en", t[:1], v[:1])


@pytest.mark.parametrize("output", ["v_x = 0.5\nv_x = 0.6\n", "v_y = 0.5\n", "v_x = none\n"])
def test_printed_value_must_stand_once(output):
    with pytest.raises(MeasureError):
        printed(output, ["v_x"])


def test_record_pin_adds_to_save_and_write():
    text = "save v(vout) v(boost)\nwrdata wake.txt v(vout) v(boost)\n"
    assert record_pin(text, "en") == "save v(vout) v(boost) v(en)\nwrdata wake.txt v(vout) v(boost) v(en)\n"
    with pytest.raises(MeasureError):
        record_pin("wrdata wake.txt v(vout)\n", "en")


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        run("* broken\nr1 a 0 1k\nx1 a b missing_cell\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


def test_run_leaves_no_table_of_an_earlier_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "wake_model.txt").write_text("time vout\n0 0.95\n1e-6 0.95\n")
    run("* writes no table\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path, "quiet")
    assert not (tmp_path / "wake_model.txt").exists()


def test_steps_keep_a_corner_every_step(tmp_path):
    write_steps(tmp_path, 1e-6, 2e-6)
    lines = (tmp_path / "steps.inc").read_text().splitlines()
    times = np.array([float(line.split()[1]) for line in lines[1:-1]])
    assert times[0] == pytest.approx(1e-6)
    assert np.allclose(np.diff(times), STEP)
    assert times[-1] < 2e-6 <= times[-1] + STEP


def test_code_record_names_its_run_and_signs_the_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    record = tmp_path / "codes.csv"
    write_record(record, [(0, 1.45e-6, ideal_output(0) + LSB), (255, 1.41e-6, ideal_output(255) - 0.5 * LSB)])
    lines = record.read_text().splitlines()
    assert any(line.startswith("# Project at commit ") for line in lines)
    assert any(line == "# Generated by measure/model_codes.py at corner tt" for line in lines)
    assert lines[-2:] == ["0,1.4500,0.205859,1.000", "255,1.4100,1.691211,-0.500"]


# =================================================================== netlist

SCHEMATIC = """* buffer
.subckt buffer inp inn out pb pbb en enb avdd avss
xtail  tail pb    avdd avdd sg13_hv_pmos w=36u  l=1u   ng=4   $ tail
xm1    x    inp   s1   tail sg13_hv_pmos w=40u  l=1u   ng=4
xm2    d2   inn   s2   tail sg13_hv_pmos w=40u  l=1u
+ ng=4
xrs1   tail s1    avss rppd  w=1u   l=12u
xrs2   tail s2    avss rppd  w=1u   l=12u
xm3    d2   d2    avss avss sg13_hv_nmos w=14u  l=3u   ng=2
xm4    x    d2    avss avss sg13_hv_nmos w=14u  l=3u   ng=2
xm5    out  x     avss avss sg13_hv_nmos w=160u l=1u   ng=16
xcc    zc   out   cap_cmim w=58u l=58u
xcx    x    enb   avss avss sg13_hv_nmos w=1u   l=0.6u ng=1
.ends buffer
"""

# Extraction renames the mirror's gate, swaps drains and sources and
# splits the degeneration resistor
EXTRACTED = """.subckt buffer inp inn out pb pbb en enb avdd avss
X1 n7 n7 avss avss sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=3u pre_layout=0
X2 avss n7 x avss sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=3u pre_layout=0
X3 avss x out avss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X4 x enb avss avss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
X5 avss avss avss avss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X6 n25 tail avss rppd l=6u w=1u b=0
X7 n25 s1 avss rppd l=6u w=1u b=0
X8 x inp s1 tail sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
Cw1 tail x 1.3312e-14
Cw2 x xr 3.60181e-15
.ends buffer
"""


def test_buffer_devices_of_both_netlists():
    schematic = buffer_devices(SCHEMATIC)
    assert len(schematic) == 10
    assert schematic[2].model == "sg13_hv_pmos" and schematic[2].nodes == ("d2", "inn", "s2", "tail")
    assert schematic[8].model == "cap_cmim" and schematic[8].nodes == ("zc", "out")
    extracted = buffer_devices(EXTRACTED)
    assert extracted[-1].model == "c" and extracted[-1].nodes == ("x", "xr")
    assert extracted[5].model == "rppd" and extracted[5].nodes == ("n25", "tail", "avss")


@pytest.mark.parametrize("text", [
    "xm1 x inp s1 tail sg13_hv_pmos w=40u\n",
    ".subckt buffer a b\nlbad a b 1n\n.ends buffer\n",
    ".subckt buffer a b\n.ends buffer\n",
    ".subckt buffer a b\nx1 w=1u l=1u\n.ends buffer\n",
])
def test_garbled_buffer_fails(text):
    with pytest.raises(MeasureError):
        buffer_devices(text)


def test_mirror_gate_found_by_connectivity():
    assert mirror_net(buffer_devices(SCHEMATIC)) == "d2"
    assert mirror_net(buffer_devices(EXTRACTED)) == "n7"
    without_diode = SCHEMATIC.replace("xm3    d2   d2", "xm3    d2   d3")
    with pytest.raises(MeasureError):
        mirror_net(buffer_devices(without_diode))
    second = SCHEMATIC.replace(".ends", "xm6 x d9 avss avss sg13_hv_nmos w=1u l=1u\n"
                                        "xm7 d9 d9 avss avss sg13_hv_nmos w=1u l=1u\n.ends")
    with pytest.raises(MeasureError):
        mirror_net(buffer_devices(second))


def test_tail_group_through_resistors_only():
    assert joined(buffer_devices(EXTRACTED), "tail") == {"tail", "n25", "s1"}
    assert joined(buffer_devices(SCHEMATIC), "tail") == {"tail", "s1", "s2"}


def test_levels_of_the_other_nets():
    devices = [device for device in buffer_devices(EXTRACTED) if "x" in device.nodes]
    rest = {"avss": 0.0, "x": 0.66, "out": 0.95, "inp": 0.95, "enb": 0.0, "tail": 1.72, "n7": 0.73}
    lines = level_lines("x", devices, rest, {"out", "tail", "s1", "n25"}, {"tail", "s1", "n25"})
    assert lines[0] == "vnet  x  0  dc {level}  ac 1"
    assert "v_out  out  sense_out  {level + 0.290000}" in lines
    assert "v_s1  s1  sense_tail  {level + 1.060000}" in lines
    assert "v_n7  n7  sense_ground  0.730000" in lines
    assert "v_xr  xr  sense_ground  0" in lines
    with pytest.raises(MeasureError):
        level_lines("x", devices, {name: level for name, level in rest.items() if name != "n7"}, set(), {"tail"})


# =================================================================== release

def test_square_release_falls_as_a_square_above_its_knee():
    t = np.linspace(0, 6e-6, 6001)
    current = fit.square_release(t, 1e-6, 4e-6, 1e-4)
    assert current[t <= 1e-6] == pytest.approx(1.0)
    for after in (0.5e-6, 1e-6, 2e-6, 3e-6):
        assert np.interp(1e-6 + after, t, current) == pytest.approx((1 - after / 4e-6) ** 2, rel=0.01)


def test_release_is_fitted_back():
    t = np.arange(0, 30e-6, 10e-9)
    value = fit.release_cascade(t, 0.1e-6, 5e-6, 0.25, 3e-9)
    times = np.array([fit.passing_time(t, value, 0.1e-6, 1.0, 0.0, share) for share in fit.RELEASE_SHARES])
    release_time, knee, fitted = fit.fit_release(t, times, 0.1e-6, 3e-9)
    assert release_time == pytest.approx(5e-6, rel=0.02)
    assert knee == pytest.approx(0.25, rel=0.05)
    assert fitted == pytest.approx(times, rel=0.01)


def test_release_with_garbled_times_fails():
    t = np.arange(0, 30e-6, 10e-9)
    with pytest.raises(MeasureError):
        fit.fit_release(t, [1e-6, 2e-6, 3e-6], 0.1e-6, 3e-9)


# ==================================================================== pin and zg

def test_pin_charge_reaches_the_lags():
    # The pin's charge at EN adds c_pin (start - settled) to the current
    # that the lags see
    t = np.linspace(0, 100e-9, 20001)
    on = (t >= 10e-9).astype(float)
    source = np.full_like(t, 5e-6)
    scale = fit.pin_scale(t, source, on, 140e3, 10e-15, 5e-6, 3.3)
    assert scale[-1] == pytest.approx(1.0, rel=1e-3)
    excess = np.trapezoid((scale - on) * 5e-6, t)
    assert excess == pytest.approx(10e-15 * (3.3 - 0.7), rel=0.01)


def test_replica_rate_is_fitted_back():
    t = np.linspace(0, 400e-9, 1601)
    scale = np.clip((t - 50e-9) / 40e-9, 0.0, 1.0)

    def share(gate):
        return fit.replica_share(gate, 1.58, 1.31, 3.0, THERMAL)

    gate = fit.replica_gate(t, scale, 0.0, 8e7, share)
    assert gate[-1] == pytest.approx(1.58, abs=2e-3)
    assert fit.fit_replica_rate(t, scale, gate, 50e-9, share) == pytest.approx(8e7, rel=0.01)
