"""Small-signal model of the amplifier: input match with the shunt C_F, gain, noise, linearity and wake-up.

Equation numbers refer to "The Analysis of Input Power Matching for CMOS RF
Low Noise Amplifier Design" (Choi, Oh, Jhon and Shin), Section II.
"""

import json
import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
F_CENTRE = 2.44e9


# Design values outside the blocks
# The model keeps the coils and the tank as the design chose them and does not
# read them back from the netlist, so a netlist that disagrees with the design
# shows up as a gap between the model and the transistors.
@dataclass(frozen=True)
class Design:
    lg: float = 7.5e-9
    ls: float = 1.3e-9
    l_route: float = 0.2e-9
    ld: float = 2.0e-9
    coil_q: float = 10.0
    f_q: float = F_CENTRE
    tank_mim_side: float = 29.85
    damping_length: float = 5.77
    clock_period: float = 31.25e-9
    release_cycles: int = 14

    @property
    def release_s(self):
        """Two synchroniser cycles and the twelve-cycle count."""
        return self.release_cycles * self.clock_period

    def coil_resistance(self, inductance):
        return 2 * math.pi * self.f_q * inductance / self.coil_q


DESIGN = Design()


# Textbook forms of Section II
def zin_case_a(f, gm, cgs, lg, ls):
    """Input impedance of the degenerated stage, eq. (1)."""
    s = 2j * math.pi * f
    return s * (lg + ls) + 1 / (s * cgs) + gm * ls / cgs


def zin_case_b(f, gm, cgs, cf, lg, ls):
    """The same stage with C_F from gate to ground, eq. (5)."""
    s = 2j * math.pi * f
    device = s * ls + 1 / (s * cgs) + gm * ls / cgs
    shunt = 1 / (s * cf)
    return s * lg + device * shunt / (device + shunt)


def re_zin_approx(gm, cgs, cf, ls):
    """Real part of eq. (5) under the paper's assumptions, eq. (6)."""
    return (gm * ls / cgs) / (1 + cf / cgs) ** 2


def im_zin_approx(f, cgs, cf, ls):
    """Imaginary part of the bracket of eq. (5), eq. (7), without s*L_g."""
    w = 2 * math.pi * f
    return -(-2 * cgs * cf * w * ls / (cgs + cf) ** 2 + 1 / (w * (cgs + cf)))


def im_zin_derived(f, cgs, cf, ls):
    """Imaginary part of the bracket of eq. (5) to first order in L_s and R.

    Eq. (7) as printed carries 2*C_gs*C_F where this expansion gives C_gs**2,
    so the two agree only when C_F = C_gs/2. The model itself solves the full
    network and uses neither.
    """
    w = 2 * math.pi * f
    return -1 / (w * (cgs + cf)) + w * ls * cgs ** 2 / (cgs + cf) ** 2


def gm_effective(f, gm, cgs, cf, r_source=R_SOURCE):
    """Effective transconductance at resonance with a matched input.

    The source sees half its EMF across the matched input, and the input
    network's Q is 1/(omega*R_s*(C_gs + C_F)), so the drain current per volt of
    EMF is g_m/(2*omega*R_s*(C_gs + C_F)), as eq. (8) and (9) give it.
    """
    return gm / (2 * 2 * math.pi * f * r_source * (cgs + cf))


# Parameters from the operating-point runs
@dataclass(frozen=True)
class Parameters:
    mode: str
    temp_c: float
    # input device M1 with its cascode, from the stage block
    gm: float
    gm2: float
    gm3: float
    gmb: float
    cgs: float
    csb: float
    c_gate: float
    g_gate: float
    g_bias_resistor: float
    g_gate_bypass: float
    c_gate_source: float
    g_gate_source: float
    g_drain_gate: float
    c_drain_gate: float
    g_drain_source: float
    c_drain_source: float
    g_gate_drain: float
    c_gate_drain: float
    g_source_drain: float
    c_source_drain: float
    g_out: float
    c_out: float
    drain_noise: float
    cb: float
    c_rfin_block: float
    # switched part of C_F
    c_bank: float
    g_bank: float
    # tank parts at the corner
    c_tank: float
    r_damp: float
    # follower into 50 ohm
    follower_freq: tuple
    follower_gain_re: tuple
    follower_gain_im: tuple
    c_follower: float
    g_follower: float
    follower_noise: float
    sink_current: float
    follower_ip3: float
    # estimated wiring on the nets between blocks
    c_wire_rfin: float
    c_wire_lgin: float
    c_wire_gate: float
    c_wire_source: float
    c_wire_drain: float
    # bias filter and its bypass, for the wake-up
    v_bias: float
    i_ref: float
    r_bias_bypass: float
    r_bias_filter: float
    c_bias: float

    @property
    def temp_k(self):
        return self.temp_c + 273.15

    @property
    def cgd_and_fixed(self):
        """Gate capacitance of the stage beyond C_gs: the fixed C_F, C_gd with its Miller share, wiring."""
        return self.c_gate - self.cgs

    @property
    def c_f(self):
        """Everything from the gate to ground but C_gs: the C_F of Section II, Case B."""
        return self.cgd_and_fixed + self.c_bank + self.c_wire_gate


NONNEGATIVE = {"gmb", "csb", "g_gate", "g_out", "g_bank", "g_follower", "c_wire_rfin", "c_wire_lgin",
               "c_wire_gate", "c_wire_source", "c_wire_drain", "c_rfin_block"}
SIGNED = {"gm3", "gm2", "temp_c", "g_gate_source", "c_drain_gate", "c_drain_source",
          "g_gate_drain", "c_gate_drain", "g_source_drain", "c_source_drain"}
TUPLES = {"follower_freq", "follower_gain_re", "follower_gain_im"}


def _check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"parameter {name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite")
    if name in SIGNED:
        return float(value)
    if name in NONNEGATIVE:
        if value < 0:
            raise ValueError(f"parameter {name} must not be negative, got {value!r}")
    elif value <= 0:
        raise ValueError(f"parameter {name} must be positive, got {value!r}")
    return float(value)


def parameters_from_dict(data):
    if not isinstance(data, dict):
        raise ValueError("the parameter file must hold one JSON object")
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in data]
    unknown = [name for name in data if name not in names]
    if missing or unknown:
        raise ValueError(f"parameter file: missing {missing}, unknown {unknown}")
    values = {}
    for name in names:
        value = data[name]
        if name == "mode":
            if value not in ("hg", "lp"):
                raise ValueError(f"mode must be 'hg' or 'lp', got {value!r}")
        elif name in TUPLES:
            if not isinstance(value, list) or len(value) < 2:
                raise ValueError(f"parameter {name} must be a list of at least two numbers")
            value = tuple(_check_number(name, item) if name == "follower_freq" else float(item) for item in value)
        else:
            value = _check_number(name, value)
        values[name] = value
    lengths = {len(values[name]) for name in TUPLES}
    if len(lengths) != 1 or np.any(np.diff(values["follower_freq"]) <= 0):
        raise ValueError("the follower's gain table is ragged or its frequencies do not rise")
    return Parameters(**values)


def load_parameters(path):
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a JSON parameter file ({error})") from None
    return parameters_from_dict(data)


def save_parameters(parameters, path):
    data = {field.name: getattr(parameters, field.name) for field in fields(Parameters)}
    data = {name: list(value) if isinstance(value, tuple) else value for name, value in data.items()}
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


# Small-signal network
class Amplifier:
    """The amplifier at one corner and mode, evaluated at any frequency."""

    def __init__(self, parameters, design=DESIGN):
        self.p = parameters
        self.d = design

    # stage y-parameters
    # Each is a conductance and a capacitance taken at 2.44 GHz. The gate sees
    # more than C_gs from the source, because M1's C_gd meets the mid node,
    # which the source drives through the channel; the drain terms carry the
    # cascode's loss and delay. The drain's return to the gate is a few fF of
    # layout coupling, but the tank swings several times the gate voltage, so
    # it moves the input reactance by about 6 ohm at tt.
    def stage(self, w):
        p = self.p
        y_gg = p.g_gate + 1j * w * p.c_gate
        y_gs = -(p.g_gate_source + 1j * w * p.c_gate_source)
        y_gd = -(p.g_gate_drain + 1j * w * p.c_gate_drain)
        y_sg = -(p.gm + 1j * w * p.cgs)
        y_ss = p.gm + p.gmb + 1j * w * (p.cgs + p.csb)
        y_sd = -(p.g_source_drain + 1j * w * p.c_source_drain)
        y_dg = p.g_drain_gate + 1j * w * p.c_drain_gate
        y_ds = -(p.g_drain_source + 1j * w * p.c_drain_source)
        return np.array([[y_gg, y_gs, y_gd], [y_sg, y_ss, y_sd], [y_dg, y_ds, 0.0]])

    def source_branch(self, w):
        d = self.d
        z_coil = 1j * w * (d.ls + d.l_route) + d.coil_resistance(d.ls)
        return 1 / z_coil + 1j * w * self.p.c_wire_source, z_coil

    def gate_shunt(self, w):
        p = self.p
        return p.g_bank + 1j * w * (p.c_bank + p.c_wire_gate)

    def source_side(self, w):
        """Thevenin view from the gate coil back to the 50 ohm source: V per volt of EMF, Z."""
        p = self.p
        z_rfin = 1 / (1 / R_SOURCE + 1j * w * (p.c_wire_rfin + p.c_rfin_block))
        v_rfin = z_rfin / R_SOURCE
        z_cb = z_rfin + 1 / (1j * w * p.cb)
        ratio = 1 / (1 + 1j * w * p.c_wire_lgin * z_cb)
        return v_rfin * ratio, z_cb * ratio

    def gate_coil(self, w):
        return 1j * w * self.d.lg + self.d.coil_resistance(self.d.lg)

    def nodal(self, w, with_source=True):
        """Gate, source and drain node matrix; the input ladder is folded in when with_source is set."""
        matrix = self.stage(w)
        y_branch, _ = self.source_branch(w)
        y_drain, _ = self.drain_admittance(w)
        matrix[0, 0] += self.gate_shunt(w)
        if with_source:
            _, z_th = self.source_side(w)
            matrix[0, 0] += 1 / (z_th + self.gate_coil(w))
        matrix[1, 1] += y_branch
        matrix[2, 2] += y_drain
        return matrix

    def drain_admittance(self, w):
        p = self.p
        z_coil = 1j * w * self.d.ld + self.d.coil_resistance(self.d.ld)
        y_tank = 1 / z_coil + 1j * w * p.c_tank + 1 / p.r_damp
        y_stage = p.g_out + 1j * w * p.c_out
        y_follower = p.g_follower + 1j * w * p.c_follower
        return y_tank + y_stage + y_follower + 1j * w * p.c_wire_drain, y_tank

    def follower_gain(self, f):
        p = self.p
        if not p.follower_freq[0] <= f <= p.follower_freq[-1]:
            raise ValueError(f"{f:g} Hz lies outside the follower's measured range")
        re = np.interp(f, p.follower_freq, p.follower_gain_re)
        im = np.interp(f, p.follower_freq, p.follower_gain_im)
        return complex(re, im)

    def gate_impedance(self, f):
        """Eq. (5) less s*L_g, with C_gd, the body effect, the coil loss and the bank's loss."""
        w = 2 * math.pi * f
        v_gate, _, _ = np.linalg.solve(self.nodal(w, with_source=False), [1.0, 0.0, 0.0])
        return v_gate

    def input_impedance(self, f):
        p = self.p
        w = 2 * math.pi * f
        z_a = self.gate_coil(w) + self.gate_impedance(f)
        z_lgin = 1 / (1j * w * p.c_wire_lgin + 1 / z_a)
        z_b = 1 / (1j * w * p.cb) + z_lgin
        return 1 / (1j * w * (p.c_wire_rfin + p.c_rfin_block) + 1 / z_b)

    def s11(self, f):
        z_in = self.input_impedance(f)
        return (z_in - R_SOURCE) / (z_in + R_SOURCE)

    def response(self, f, gate_current=0.0, source_current=0.0, drain_current=0.0):
        """Gate, source and drain voltages for currents into those nodes."""
        w = 2 * math.pi * f
        return np.linalg.solve(self.nodal(w), [gate_current, source_current, drain_current])

    def driven(self, f):
        """Gate, source and drain voltages per volt of source EMF."""
        w = 2 * math.pi * f
        v_th, z_th = self.source_side(w)
        return self.response(f, gate_current=v_th / (z_th + self.gate_coil(w)))

    def transfer(self, f):
        """Output per volt of source EMF."""
        return self.driven(f)[2] * self.follower_gain(f)

    def s21(self, f):
        return 2 * self.transfer(f)

    def vgs_transfer(self, f):
        v_gate, v_source, _ = self.driven(f)
        return v_gate - v_source

    # noise
    def noise_factor(self, f):
        """1 + output noise of the amplifier over that of a 290 K source, every source at the corner's temperature."""
        p = self.p
        w = 2 * math.pi * f
        four_kt = 4 * BOLTZMANN * p.temp_k
        _, z_th = self.source_side(w)
        z_gate_branch = z_th + self.gate_coil(w)
        _, z_coil_source = self.source_branch(w)
        _, y_tank = self.drain_admittance(w)
        follower = abs(self.follower_gain(f)) ** 2

        def output_power(gate=0.0, source=0.0, channel=0.0, drain=0.0):
            """Output per ampere squared of a current into the gate, source or drain node, or M1's channel."""
            _, _, v_drain = self.response(f, gate_current=gate, source_current=source + channel,
                                          drain_current=drain - channel)
            return abs(v_drain) ** 2 * follower

        coil_lg = four_kt * self.d.coil_resistance(self.d.lg) * output_power(gate=1 / z_gate_branch)
        # Only Rb and the bank's switches are thermal. The rest of the gate's
        # conductance comes from C_gd working against the moving mid node.
        gate_loss = four_kt * (p.g_bias_resistor + p.g_bank) * output_power(gate=1.0)
        coil_ls = four_kt * self.d.coil_resistance(self.d.ls) * output_power(source=1 / z_coil_source)
        channel = p.drain_noise * output_power(channel=1.0)
        tank = four_kt * y_tank.real * output_power(drain=1.0)
        source = 4 * BOLTZMANN * T0 * R_SOURCE * abs(self.transfer(f)) ** 2
        return 1 + (coil_lg + gate_loss + coil_ls + channel + tank + p.follower_noise) / source

    def nf_db(self, f):
        return 10 * math.log10(self.noise_factor(f))

    # linearity
    def channel_feedback(self, f):
        """v_gs per ampere injected in M1's channel, with the linear circuit around it."""
        v_gate, v_source, _ = self.response(f, source_current=1.0, drain_current=-1.0)
        return v_gate - v_source

    def third_order(self, f, f_low):
        """gm3 with the gm2 products that return through the source branch at f_low and 2f."""
        p = self.p
        feedback = 2 * self.channel_feedback(f_low) + self.channel_feedback(2 * f)
        return p.gm3 + 2 / 3 * p.gm2 ** 2 * feedback

    def drain_transfer(self, f):
        """Tank voltage per volt of source EMF."""
        return self.transfer(f) / self.follower_gain(f)

    def iip3_parts_dbm(self, f=F_CENTRE, spacing=1e6):
        """Two-tone IIP3 of M1 from gm, gm2 and gm3, and of the follower, each as available source power."""
        p = self.p
        epsilon = self.third_order(f, spacing)
        loop = abs(1 + p.gm * self.channel_feedback(f))
        amplitude_sq = 4 / 3 * p.gm / (abs(epsilon) * loop) if epsilon else math.inf
        stage = amplitude_sq / abs(self.vgs_transfer(f)) ** 2 / (8 * R_SOURCE)
        follower = p.follower_ip3 ** 2 / abs(self.drain_transfer(f)) ** 2 / (8 * R_SOURCE)
        return 10 * math.log10(stage / 1e-3), 10 * math.log10(follower / 1e-3)

    def iip3_dbm(self, f=F_CENTRE, spacing=1e6):
        """IIP3 of the amplifier, with the two parts' third-order products adding in phase."""
        stage, follower = self.iip3_parts_dbm(f, spacing)
        return -10 * math.log10(10 ** (-stage / 10) + 10 ** (-follower / 10))

    def p1db_dbm(self, f=F_CENTRE):
        """Input 1 dB compression: the stage's third order, or the follower's sink, whichever comes first."""
        p = self.p
        epsilon = self.third_order(f, 1.0) * (1 + p.gm * self.channel_feedback(f))
        # a third order that expands the gain gives no compression of its own
        if (epsilon / p.gm).real < 0:
            amplitude_sq = (1 - 10 ** (-1 / 20)) * p.gm / (0.75 * abs(epsilon))
            stage = 10 * math.log10(amplitude_sq / abs(self.vgs_transfer(f)) ** 2 / (8 * R_SOURCE) / 1e-3)
        else:
            stage = math.inf
        # The follower's source can pull the 50 ohm load down by the sink current at most.
        out_peak = p.sink_current * R_SOURCE
        follower = 10 * math.log10(out_peak ** 2 / abs(self.transfer(f)) ** 2 / (8 * R_SOURCE) / 1e-3)
        return min(stage, follower), stage, follower

    # wake-up
    def wakeup_s(self, band_db=1.0, step=0.1e-9, stop=3e-6):
        """pd edge to a tone within band_db of final, from the bias RC, its bypass and the release.

        With byp set, iref charges the bias net until the mirror's diode,
        taken as square law about its operating point, carries it all. M1's
        gate follows through Rb and the bypass switch, and charges Cb as well.
        At the release both paths lose their bypass. The tone is within
        band_db once the gate's error moves gm by less than that, where gm
        moves by 2*gm2/gm per volt.
        """
        p = self.p
        v_error = (1 - 10 ** (-band_db / 20)) * p.gm / (2 * p.gm2)
        c_gate = p.c_gate + p.c_bank + p.c_wire_gate + p.cb
        c_net = max(p.c_bias - (p.c_gate + p.c_bank), 0.1 * p.c_bias)
        overdrive = 2 * p.i_ref * p.r_bias_bypass
        times = np.arange(0.0, stop, step)
        v_net = v_gate = 0.0
        gate = np.empty(times.size)
        for k, time in enumerate(times):
            bypassed = time < self.d.release_s
            # linearised backward Euler for the diode, exact steps for the RCs,
            # so that a stiff diode or a fast gate path stays stable
            if bypassed:
                on = max(v_net - p.v_bias + overdrive, 0.0) / overdrive
                diode = p.i_ref * on ** 2
                slope = 2 * p.i_ref * on / overdrive
                v_net += step * (p.i_ref - diode) / (c_net + step * slope)
                r_gate = 1 / p.g_gate_bypass
            else:
                v_net += (p.v_bias - v_net) * -math.expm1(-step / (p.r_bias_filter * c_net))
                r_gate = 1 / p.g_bias_resistor
            v_gate += (v_net - v_gate) * -math.expm1(-step / (r_gate * c_gate))
            gate[k] = v_gate
        outside = np.nonzero(abs(gate - p.v_bias) > v_error)[0]
        if outside.size and outside[-1] == times.size - 1:
            raise ValueError(f"the gate is not within {v_error * 1e3:.1f} mV of its bias after {stop:g} s")
        return float(times[outside[-1] + 1]) if outside.size else 0.0
