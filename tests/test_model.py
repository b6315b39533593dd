"""Model equations against hand-worked cases, and the parameter file's checks."""

import json
import math
import pathlib
import sys
from dataclasses import replace

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from siewake import characterise, model  # noqa: E402

F = 2.44e9
W = 2 * math.pi * F

# Section II, Case B, worked by hand: gm = 20 mS, C_gs = C_F = 200 fF, L_s = 1 nH.
# R = gm*L_s/C_gs = 100 ohm, so eq. (6) gives 100/(1 + 1)^2 = 25.0 ohm.
# omega = 15.331e9, 1/(omega*400 fF) = 163.07 ohm, and the L_s term of eq. (7)
# is 2*(200 fF)^2/(400 fF)^2 * omega*L_s = 0.5 * 15.33 = 7.67 ohm, so eq. (7)
# gives -(163.07 - 7.67) = -155.40 ohm.
GM, CGS, CF, LS = 20e-3, 200e-15, 200e-15, 1e-9


def test_eq6_and_eq7_by_hand():
    assert model.re_zin_approx(GM, CGS, CF, LS) == pytest.approx(25.0, rel=1e-9)
    assert model.im_zin_approx(F, CGS, CF, LS) == pytest.approx(-155.40, abs=0.01)


def test_eq5_meets_its_approximations():
    z = model.zin_case_b(F, GM, CGS, CF, 0.0, LS)
    assert z.real == pytest.approx(25.0, rel=0.03)
    assert z.imag == pytest.approx(-155.40, rel=0.06)


def test_eq7_against_the_expansion_of_eq5():
    # Where the paper's assumptions hold (R = 0.5 ohm, omega*L_s = 1.5 ohm),
    # the first-order form agrees with eq. (5) to a few ppm. The L_s term of
    # eq. (7) as printed is 2*C_F/C_gs times the expansion's, here 0.38 ohm
    # too much, which a tolerance of a few percent cannot see.
    gm, ls = 1e-3, 0.1e-9
    exact = model.zin_case_b(F, gm, CGS, CF, 0.0, ls).imag
    derived = model.im_zin_derived(F, CGS, CF, ls)
    assert exact == pytest.approx(derived, rel=1e-5)
    assert model.im_zin_approx(F, CGS, CF, ls) - derived == pytest.approx(W * ls * 0.25, rel=1e-9)
    assert abs(model.im_zin_approx(F, CGS, CF, ls) - exact) > 0.3


def test_case_a_real_part_is_gm_ls_over_cgs():
    z = model.zin_case_a(F, GM, CGS, 5e-9, LS)
    assert z.real == pytest.approx(100.0, rel=1e-9)
    assert z.imag == pytest.approx(W * 6e-9 - 1 / (W * CGS), rel=1e-9)


def test_shunt_capacitor_divides_the_real_part():
    without = model.zin_case_a(F, GM, CGS, 0.0, LS).real
    doubled = model.zin_case_b(F, GM, CGS, 3 * CGS, 0.0, LS).real
    assert without / doubled == pytest.approx(16.0, rel=0.08)


def test_effective_transconductance_by_hand():
    # 20 mS / (2 * 15.331e9 * 50 * 400 fF) = 32.6 mS
    assert model.gm_effective(F, GM, CGS, CF) == pytest.approx(32.6e-3, rel=2e-3)


def ideal(**changes):
    """A stage with no parasitics but C_F, lossless coils and a huge DC block."""
    values = dict(
        mode="hg", temp_c=27.0, gm=GM, gm2=0.1, gm3=0.05, gmb=0.0, cgs=CGS, csb=0.0,
        c_gate=CGS + CF, g_gate=0.0, g_bias_resistor=1 / 15e3, g_gate_bypass=1 / 6e3, c_gate_source=CGS, g_gate_source=0.0, g_drain_gate=GM, c_drain_gate=0.0,
        g_drain_source=GM, c_drain_source=0.0, g_gate_drain=0.0, c_gate_drain=0.0, g_source_drain=0.0,
        c_source_drain=0.0, g_out=0.0, c_out=1e-18,
        drain_noise=1e-30, cb=1.0, c_rfin_block=0.0, c_bank=1e-18, g_bank=0.0, c_tank=1.8e-12,
        r_damp=400.0, follower_freq=(1e9, 4e9), follower_gain_re=(0.5, 0.5), follower_gain_im=(0.0, 0.0),
        c_follower=1e-18, g_follower=0.0, follower_noise=1e-30, sink_current=5e-3, follower_ip3=1e6, c_wire_rfin=0.0,
        c_wire_lgin=0.0, c_wire_gate=0.0, c_wire_source=0.0, c_wire_drain=0.0, v_bias=0.7,
        i_ref=50e-6, r_bias_bypass=1e3, r_bias_filter=3e5, c_bias=3e-12)
    values.update(changes)
    return model.Parameters(**values)


LOSSLESS = model.Design(lg=6e-9, ls=LS, l_route=0.0, coil_q=1e12)


def test_full_network_reduces_to_eq5():
    amplifier = model.Amplifier(ideal(), LOSSLESS)
    expected = model.zin_case_b(F, GM, CGS, CF, LOSSLESS.lg, LS)
    assert amplifier.input_impedance(F) == pytest.approx(expected, rel=1e-4)


def test_matched_gain_follows_gm_effective():
    # tune L_g to resonance and scale C_F so that Re(Zin) is 50 ohm; the drain
    # current per volt of EMF is then gm_effective
    cf = CGS * (math.sqrt(GM * LS / CGS / 50.0) - 1)
    trial = model.Amplifier(ideal(c_gate=CGS + cf), LOSSLESS)
    lg = LOSSLESS.lg - trial.input_impedance(F).imag / W
    design = replace(LOSSLESS, lg=lg)
    amplifier = model.Amplifier(ideal(c_gate=CGS + cf), design)
    assert abs(amplifier.s11(F)) < 0.05
    v_th, z_th = amplifier.source_side(W)
    v_gate, v_source, _ = amplifier.response(F, gate_current=v_th / (z_th + amplifier.gate_coil(W)))
    drain_current = abs(GM * (v_gate - v_source))
    assert drain_current == pytest.approx(model.gm_effective(F, GM, CGS, cf), rel=0.05)


def test_iip3_falls_3db_when_gm3_doubles():
    single = model.Amplifier(ideal(gm2=0.0, gm3=0.05), LOSSLESS).iip3_dbm()
    double = model.Amplifier(ideal(gm2=0.0, gm3=0.10), LOSSLESS).iip3_dbm()
    assert single - double == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_iip3_memoryless_stage_by_hand():
    # with L_s shorted and no C_gs the gate is the input: A^2 = 4/3 * gm/gm3 at the gate
    design = model.Design(lg=1e-15, ls=1e-18, l_route=0.0, coil_q=1e12)
    amplifier = model.Amplifier(ideal(gm2=0.0, gm3=0.05, cgs=1e-19, c_gate=1e-18, c_gate_source=1e-19), design)
    amplitude_sq = 4 / 3 * GM / 0.05
    expected = 10 * math.log10(amplitude_sq / (8 * 50) / 1e-3)
    # the gate sees the EMF across a matched-less input, so it gets the whole EMF
    assert amplifier.iip3_dbm() == pytest.approx(expected - 20 * math.log10(abs(amplifier.vgs_transfer(F))),
                                                 abs=1e-6)
    assert abs(amplifier.vgs_transfer(F)) == pytest.approx(1.0, rel=1e-3)


def test_iip3_of_two_equal_parts_is_3db_lower():
    amplifier = model.Amplifier(ideal(gm2=0.0, gm3=0.05), LOSSLESS)
    stage, _ = amplifier.iip3_parts_dbm()
    amplitude = 10 ** ((stage - 30) / 20) * math.sqrt(8 * 50) * abs(amplifier.drain_transfer(F))
    both = model.Amplifier(ideal(gm2=0.0, gm3=0.05, follower_ip3=amplitude), LOSSLESS)
    parts = both.iip3_parts_dbm()
    assert parts[0] == pytest.approx(parts[1], abs=1e-9)
    assert both.iip3_dbm() == pytest.approx(stage - 10 * math.log10(2), abs=1e-9)
    linear = model.Amplifier(ideal(gm2=0.0, gm3=0.0, follower_ip3=amplitude), LOSSLESS)
    assert linear.iip3_dbm() == pytest.approx(stage, abs=1e-9)


def test_noise_figure_of_a_noiseless_stage_is_near_zero():
    amplifier = model.Amplifier(ideal(r_damp=1e12, g_bias_resistor=1e-12), LOSSLESS)
    assert amplifier.nf_db(F) < 0.01
    noisy = model.Amplifier(ideal(r_damp=1e12, g_bias_resistor=1e-12, drain_noise=4 * model.BOLTZMANN * 300 * GM), LOSSLESS)
    assert noisy.nf_db(F) > 0.3


def write(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def good():
    data = {name: getattr(ideal(), name) for name in model.Parameters.__dataclass_fields__}
    return {name: list(value) if isinstance(value, tuple) else value for name, value in data.items()}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(ideal(), path)
    assert model.load_parameters(path) == ideal()


@pytest.mark.parametrize("change", [
    lambda d: d.pop("cgs"),
    lambda d: d.update(extra=1.0),
    lambda d: d.update(gm="46m"),
    lambda d: d.update(cgs=-2e-13),
    lambda d: d.update(gm=float("nan")),
    lambda d: d.update(mode="high"),
    lambda d: d.update(follower_gain_im=[0.0]),
    lambda d: d.update(follower_freq=[4e9, 1e9]),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    data = good()
    change(data)
    with pytest.raises(ValueError):
        model.load_parameters(write(tmp_path, data))


def test_missing_or_broken_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.load_parameters(tmp_path / "none.json")
    with pytest.raises(ValueError):
        model.load_parameters(write(tmp_path, '{"gm": 0.04,'))
    with pytest.raises(ValueError):
        model.load_parameters(write(tmp_path, "[1, 2]"))


def test_spice_values():
    params = {"wire_stage": 1.0, "wire_bank": 0.5}
    assert characterise.spice_value("25f", params) == pytest.approx(25e-15)
    assert characterise.spice_value("{wire_stage*60f + wire_bank*8f}", params) == pytest.approx(64e-15)
    assert characterise.spice_value("1.3n", params) == pytest.approx(1.3e-9)
    assert characterise.spice_value("2meg", params) == pytest.approx(2e6)
    with pytest.raises(ValueError):
        characterise.spice_value("{wire_other*5f}", params)
    with pytest.raises(ValueError):
        characterise.spice_value("{__import__('os')}", params)


def test_wire_loads_sum_per_net(tmp_path):
    header = tmp_path / "header.spice"
    wires = tmp_path / "ip" / "wires" / "test.spice"
    wires.parent.mkdir(parents=True)
    wires.write_text(".param wire_stage=1 wire_bank=0\n")
    header.write_text(f'.include "{wires}"\n')
    top = tmp_path / "top.spice"
    top.write_text(".subckt siewake gate drain vss\nCw_gate gate vss {wire_stage*60f + wire_bank*8f}\n"
                   "Cr_gate gate vss 25f\nCr_drain drain vss 30f\n.ends siewake\nCother gate vss 1p\n")
    loads = characterise.wire_loads(str(header), str(top))
    assert loads == pytest.approx({"gate": 85e-15, "drain": 30e-15})
    top.write_text(".subckt siewake gate drain vss\nCbad gate drain 1f\n.ends siewake\n")
    with pytest.raises(characterise.RunError):
        characterise.wire_loads(str(header), str(top))


def test_wakeup_by_hand():
    # 1 dB of gm is 10.87% of it, so with gm = 20 mS and gm2 = 0.1 A/V^2 the gate
    # may miss by 10.87 mV. With a stiff diode and a fast gate path, iref = 50 uA
    # charges the 2.6 pF of the bias net (3 pF less the gate's 400 fF) to
    # 0.7 V - 10.87 mV in 2.6p * 0.6891 / 50u = 35.83 ns.
    fast = dict(r_bias_bypass=1e-3, g_gate_bypass=1.0, g_bias_resistor=1.0, cb=3e-12)
    assert model.Amplifier(ideal(**fast), LOSSLESS).wakeup_s() == pytest.approx(35.83e-9, rel=0.01)

    # 40 pF (39.6 pF of net) reaches 50u * 437.5n / 39.6p = 0.5524 V at the
    # release. A 10 kohm filter then takes the last 147.6 mV to 10.87 mV in
    # 396 ns * ln(13.57) = 1.033 us.
    slow = dict(fast, c_bias=40e-12, r_bias_filter=1e4)
    assert model.Amplifier(ideal(**slow), LOSSLESS).wakeup_s() == pytest.approx(1.4705e-6, rel=0.01)


def test_wakeup_that_never_settles_fails():
    stuck = dict(r_bias_bypass=1e-3, g_gate_bypass=1.0, cb=3e-12, c_bias=40e-12, r_bias_filter=3e5)
    with pytest.raises(ValueError):
        model.Amplifier(ideal(**stuck), LOSSLESS).wakeup_s()


# Degenerated memoryless stage: M1 with i = gm*v + gm2*v^2 + gm3*v^3 over a
# 20 ohm source resistor, its gate driven straight from the EMF. The series
# feedback gives the third-order coefficient
#   b3 = (gm3*(1 + T) - 2*gm2^2*R) / (1 + T)^5,  b1 = gm/(1 + T),  T = gm*R,
# so the gm2 term here is six times the gm3 term and of the opposite sign.
R_DEGENERATION = 20.0
GM2, GM3 = 0.1, 0.05


def memoryless():
    """A near-zero L_s whose coil resistance is R_DEGENERATION, tiny gate capacitances, no gate coil."""
    ls = 1e-12
    q = 2 * math.pi * F * ls / R_DEGENERATION
    design = model.Design(lg=1e-15, ls=ls, l_route=0.0, coil_q=q)
    parameters = ideal(gm2=GM2, gm3=GM3, cgs=1e-19, c_gate=1e-18, c_gate_source=1e-19)
    return model.Amplifier(parameters, design)


def closed_form_b1_b3(gm=GM, gm2=GM2, gm3=GM3, r=R_DEGENERATION):
    loop = 1 + gm * r
    return gm / loop, (gm3 * loop - 2 * gm2 ** 2 * r) / loop ** 5


def dbm_of_emf(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def two_tone_balance(amplitude, gm=GM, gm2=GM2, gm3=GM3, r=R_DEGENERATION):
    """IM3 and fundamental of the drain current, from the loop solved at every sample."""
    samples = 2048
    t = np.arange(samples) / samples
    v_in = amplitude * (np.cos(2 * math.pi * 40 * t) + np.cos(2 * math.pi * 41 * t))
    current = gm * v_in / (1 + gm * r)
    for _ in range(60):
        v = v_in - r * current
        error = gm * v + gm2 * v ** 2 + gm3 * v ** 3 - current
        slope = -(gm + 2 * gm2 * v + 3 * gm3 * v ** 2) * r - 1
        current = current - error / slope
    spectrum = np.abs(np.fft.rfft(current)) * 2 / samples
    return spectrum[40], spectrum[39]


def test_iip3_with_gm2_against_the_closed_form():
    b1, b3 = closed_form_b1_b3()
    expected = dbm_of_emf(math.sqrt(4 / 3 * abs(b1 / b3)))
    amplifier = memoryless()
    assert abs(amplifier.vgs_transfer(F)) == pytest.approx(1 / (1 + GM * R_DEGENERATION), rel=1e-3)
    assert amplifier.iip3_parts_dbm()[0] == pytest.approx(expected, abs=0.02)
    # without the gm2 products the same stage would read 6.7 dB higher
    b1_only, b3_only = closed_form_b1_b3(gm2=0.0)
    assert dbm_of_emf(math.sqrt(4 / 3 * abs(b1_only / b3_only))) - expected > 6


def test_closed_form_against_a_harmonic_balance():
    b1, b3 = closed_form_b1_b3()
    amplitude = 2e-3
    fundamental, im3 = two_tone_balance(amplitude)
    extrapolated = amplitude * math.sqrt(fundamental / im3)
    assert dbm_of_emf(extrapolated) == pytest.approx(dbm_of_emf(math.sqrt(4 / 3 * abs(b1 / b3))), abs=0.05)


def test_compression_of_the_memoryless_stage():
    b1, b3 = closed_form_b1_b3()
    amplitude_sq = (1 - 10 ** (-1 / 20)) * 4 / 3 * abs(b1 / b3)
    p1db, stage, follower = memoryless().p1db_dbm()
    assert stage == pytest.approx(dbm_of_emf(math.sqrt(amplitude_sq)), abs=0.02)
    # 1 dB compression lies 9.64 dB under the IIP3 of the same cubic
    assert memoryless().iip3_parts_dbm()[0] - stage == pytest.approx(9.64, abs=0.02)
    assert p1db == min(stage, follower)


def test_compression_of_the_follower_sink_by_hand():
    # The sink pulls the 50 ohm load down by 5 mA at most, so the output peak
    # is 250 mV; with the EMF's transfer T, P1dB = (0.25/|T|)^2/(8*50).
    amplifier = model.Amplifier(ideal(gm3=0.0, gm2=0.0, sink_current=5e-3), LOSSLESS)
    expected = dbm_of_emf(0.25 / abs(amplifier.transfer(F)))
    p1db, stage, follower = amplifier.p1db_dbm()
    assert follower == pytest.approx(expected, abs=1e-9)
    assert stage == math.inf and p1db == follower
    halved = model.Amplifier(ideal(gm3=0.0, gm2=0.0, sink_current=2.5e-3), LOSSLESS)
    assert follower - halved.p1db_dbm()[2] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_expanding_third_order_gives_no_stage_compression():
    amplifier = model.Amplifier(ideal(gm2=0.0, gm3=-0.05), LOSSLESS)
    stage = amplifier.p1db_dbm()[1]
    compressive = model.Amplifier(ideal(gm2=0.0, gm3=0.05), LOSSLESS).p1db_dbm()[1]
    assert math.isfinite(stage) != math.isfinite(compressive)


def test_coil_noise_at_finite_q_and_85c():
    # Only the coils and the damping resistor are noisy. L_g's series
    # resistance adds R_lg*T/(R_s*T0) to the noise factor, since it sits in
    # series with the source's EMF. The tank's conductance G adds
    # T*G/(T0*R_s*|gm*H|^2), where H is the gate voltage per volt of EMF.
    # L_s is too small to matter.
    design = model.Design(lg=6e-9, ls=1e-15, l_route=0.0, ld=2e-9, coil_q=10.0, f_q=F)
    temp_c = 85.0
    temp_k = temp_c + 273.15
    parameters = ideal(temp_c=temp_c, g_bias_resistor=1e-12, drain_noise=1e-30, follower_noise=1e-30)
    amplifier = model.Amplifier(parameters, design)

    r_lg = W * 6e-9 / 10
    r_ld = W * 2e-9 / 10
    z_gate = 1 / (1j * W * (CGS + CF))
    h = z_gate / (50 + r_lg + 1j * W * 6e-9 + z_gate)
    tank = (1 / (1j * W * 2e-9 + r_ld)).real + 1 / 400.0
    expected = 1 + r_lg * temp_k / (50 * model.T0) + temp_k * tank / (model.T0 * 50 * abs(GM * h) ** 2)
    assert amplifier.noise_factor(F) == pytest.approx(expected, rel=1e-3)

    cool = model.Amplifier(replace(parameters, temp_c=27.0), design)
    assert (amplifier.noise_factor(F) - 1) / (cool.noise_factor(F) - 1) == pytest.approx(temp_k / 300.15, rel=1e-6)


def test_source_coil_noise_of_the_memoryless_stage():
    # L_s's 20 ohm sits in the loop with the EMF, so it adds R*T/(R_s*T0); the
    # tank's conductance adds T*G/(T0*R_s*b1^2) with b1 = gm/(1 + gm*R).
    temp_k = 85.0 + 273.15
    base = memoryless()
    parameters = replace(base.p, temp_c=85.0, g_bias_resistor=1e-12, drain_noise=1e-30, follower_noise=1e-30)
    amplifier = model.Amplifier(parameters, base.d)
    r_lg = base.d.coil_resistance(base.d.lg)
    r_ld = base.d.coil_resistance(base.d.ld)
    tank = (1 / (1j * W * base.d.ld + r_ld)).real + 1 / 400.0
    b1, _ = closed_form_b1_b3()
    expected = 1 + (R_DEGENERATION + r_lg) * temp_k / (50 * model.T0) + temp_k * tank / (model.T0 * 50 * b1 ** 2)
    assert amplifier.noise_factor(F) == pytest.approx(expected, rel=1e-3)


def test_drain_return_to_the_gate_by_hand():
    # With the source shorted, the gate sees y_gg - y_gd*y_dg/y_drain: 5 fF
    # from the drain back to the gate, times the stage's inverting gain.
    design = model.Design(lg=6e-9, ls=1e-18, l_route=0.0, coil_q=1e12)
    amplifier = model.Amplifier(ideal(c_gate_drain=5e-15), design)
    y_drain, _ = amplifier.drain_admittance(W)
    y_gd = -1j * W * 5e-15
    expected = 1 / (1j * W * (CGS + CF + 1e-18) - y_gd * GM / y_drain)
    assert amplifier.gate_impedance(F) == pytest.approx(expected, rel=1e-6)
    assert abs(amplifier.gate_impedance(F) - model.Amplifier(ideal(), design).gate_impedance(F)) > 5
