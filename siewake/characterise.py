"""Operating-point runs of the blocks that give the model its parameters, and the transistor S21."""

import math
import os
import re
import subprocess

import numpy as np

from . import measure
from .model import DESIGN, F_CENTRE, Parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "ip", "siewake.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
NODESETS = os.path.join(ROOT, "benches", "nodesets.spice")
MODE_NODESETS = {True: os.path.join(ROOT, "benches", "nodesets_hg.spice"),
                 False: os.path.join(ROOT, "benches", "nodesets_lp.spice")}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SWEEP_HALF = 0.06
SWEEP_STEP = 0.005
BIAS_PROBE_F = 1e5
TONES = (2.44e9, 2.45e9)
# one beat period after 50 ns of settling, at 8 ps
# Against two beat periods after 100 ns at 4 ps, the follower's IP3 moved by
# 0.03 dB at tt, and the run takes a third of the time.
TONE_WINDOW = (50e-9, 150e-9)
FOLLOWER_TONE_V = 0.05
TIMEOUT_S = 600


class RunError(RuntimeError):
    pass


# netlist reading
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(?![A-Za-z_\d])", re.I)


def spice_value(text, params):
    """Value of a SPICE number or {expression} over params."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)),
                            expression)
    if not re.fullmatch(r"[\w\s.+\-*/()e]+", expression):
        raise ValueError(f"cannot read the value {text!r}")
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(params)))
    except Exception as error:
        raise ValueError(f"cannot read the value {text!r}: {error}") from None


def read_params(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".param":
                for item in words[1:]:
                    name, _, value = item.partition("=")
                    params[name.lower()] = spice_value(value, params)
    return params


def wires_file(header):
    """The wire-load file that the sign-off's header includes."""
    with open(header) as handle:
        found = [line.split(None, 1)[1].strip().strip('"') for line in handle
                 if line.lower().startswith(".include") and "/ip/wires/" in line]
    if len(found) != 1:
        raise RunError(f"{header}: expected one wire-load include, found {len(found)}")
    return found[0]


def top_body(path=TOP):
    """ip/siewake.spice without the includes of the blocks, which the sign-off's netlist holds."""
    with open(path) as handle:
        lines = [line for line in handle if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt siewake") for line in lines):
        raise RunError(f"{path}: no .subckt siewake")
    return "".join(lines)


def wire_loads(header, path=TOP):
    """Estimated wire capacitance to ground on each net of the top level, from its C lines."""
    params = read_params(wires_file(header))
    loads = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "siewake"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Cc":
                if len(words) < 4 or words[2] != "vss":
                    raise RunError(f"{path}: wire load {words[0]} is not a capacitor to vss")
                value = spice_value(" ".join(words[3:]), params)
                loads[words[1]] = loads.get(words[1], 0.0) + value
    return loads


# running ngspice
def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: ngspice ran out of time") from None
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error|fatal", text, re.I | re.M):
        raise RunError(f"{name}: ngspice failed (exit {result.returncode}), see {log}")
    return text


def header_lines(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"\n'


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def read(folder, name, names):
    return measure.read_wrdata(os.path.join(folder, name), names)


# whole circuit: the operating point and the transistor S21
NODES = ["gate", "source", "drain", "vbias", "vcas", "vbn", "mode", "mode_b"]


def top_deck(header, netlist, body_path, mode_level):
    probes = " ".join(f"v(xdut.{node})" for node in NODES)
    return f"""model bench: whole circuit at its operating point
{header_lines(header, netlist)}.include "{FIXTURE}"
.include "{body_path}"
.param mode_level={mode_level}

Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vref vref 0 {{vdd}}
Vpd pd_in 0 0
Vhg hg_in 0 {{mode_level}}
Vclk clk_in 0 0
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive
Xiref iref_source vref 0 bench_iref
Viref iref_source iref 0

Vs1 s1 0 dc 0 ac 1
Rs1 s1 rfin 50 noisy=0
Rs2 rfout 0 50 noisy=0
Xdut rfin rfout iref pd hg clk vdd vddb 0 0 siewake

.include "{NODESETS}"
.include "{MODE_NODESETS[mode_level > 0]}"

.control
save {probes} v(xdut.byp) v(rfout) v(rfin) i(vddb) i(viref)
op
wrdata op_byp.dat v(xdut.byp)
wrdata op_nodes.dat {probes} i(vddb) i(viref)
ac lin 1 {F_CENTRE} {F_CENTRE}
wrdata top_ac.dat v(rfout) v(rfin)
.endc
.end
"""


def stage_deck(header, netlist, op, vdd):
    vg, vs, vd = op["gate"], op["source"], op["drain"]
    start, stop = vg - SWEEP_HALF, vg + SWEEP_HALF
    return f"""model bench: lna_stage at the operating point
{header_lines(header, netlist)}
Vrfin rfin 0 dc 0 ac 0
Vlgin lgin 0 dc 0 ac 0
Vg gate 0 dc {vg} ac 1
Vsrc source 0 dc {vs} ac 0
Vd feed 0 dc {vd} ac 0
Rsense feed drain 1 noisy=0
Vb vbias 0 {op["vbias"]}
Vc vcas_feed 0 {op["vcas"]}
Rc vcas_feed vcas 100k noisy=0
Vbyp byp 0 0
Xstage rfin lgin gate source drain vbias vcas byp 0 lna_stage

.control
dc vg {start:.6f} {stop:.6f} {SWEEP_STEP}
wrdata stage_dc.dat i(vd)
ac lin 1 {F_CENTRE} {F_CENTRE}
wrdata stage_gate.dat i(vg) i(vsrc) i(vd)
ac lin 1 {BIAS_PROBE_F} {BIAS_PROBE_F}
wrdata stage_gate_low.dat i(vg)
alter vg acmag=0
alter vsrc acmag=1
ac lin 1 {F_CENTRE} {F_CENTRE}
wrdata stage_source.dat i(vg) i(vsrc) i(vd)
alter vsrc acmag=0
alter vd acmag=1
ac lin 1 {F_CENTRE} {F_CENTRE}
wrdata stage_drain.dat i(vg) i(vsrc) i(vd)
alter vd acmag=0
alter vrfin acmag=1
ac lin 1 {F_CENTRE} {F_CENTRE}
wrdata stage_rfin.dat i(vrfin) i(vlgin)
alter vrfin acmag=0
alter vg acmag=1
noise v(drain) vg lin 1 {F_CENTRE} {F_CENTRE}
wrdata stage_noise.dat onoise_spectrum
alter vbyp dc={vdd}
ac lin 1 {BIAS_PROBE_F} {BIAS_PROBE_F}
wrdata stage_gate_bypass.dat i(vg)
.endc
.end
"""


def bank_deck(header, netlist, op):
    return f"""model bench: cf_bank in its mode
{header_lines(header, netlist)}
Vg gate 0 dc {op["gate"]} ac 1
Vsel sel 0 {op["mode"]}
Xbank gate sel 0 cf_bank

.control
ac lin 1 {F_CENTRE} {F_CENTRE}
wrdata bank.dat i(vg)
.endc
.end
"""


def buffer_around(op, c_out):
    """The follower at its operating point, into the 50 ohm load and the output's wiring."""
    return f"""Vbn vbn 0 {op["vbn"]}
Vc vcas 0 {op["vcas"]}
Venb en_b 0 0
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Xbuffer in out vbn vcas en_b vdd vddb 0 0 lna_buffer
Rl out 0 50 noisy=0
Cwire out 0 {c_out}
"""


def buffer_deck(header, netlist, op, c_out):
    return f"""model bench: lna_buffer into 50 ohm
{header_lines(header, netlist)}
Vin in 0 dc {op["drain"]} ac 1
{buffer_around(op, c_out)}
.control
op
wrdata buffer_op.dat i(vddb)
ac dec 20 500Meg 6G
wrdata buffer_gain.dat v(out) i(vin)
noise v(out) vin lin 1 {F_CENTRE} {F_CENTRE}
wrdata buffer_noise.dat onoise_spectrum
.endc
.end
"""


def follower_tones_deck(header, netlist, op, c_out):
    return f"""model bench: lna_buffer with two tones at its input
{header_lines(header, netlist)}
Vtone1 tone 0 dc {op["drain"]} sin({op["drain"]} {FOLLOWER_TONE_V} {TONES[0]})
Vtone2 in tone dc 0 sin(0 {FOLLOWER_TONE_V} {TONES[1]})
{buffer_around(op, c_out)}
.control
tran 8p {TONE_WINDOW[1]} 0 8p
linearize v(out)
wrdata follower_tones.dat v(out)
.endc
.end
"""


def mirror_deck(header, netlist, op, byp_level):
    return f"""model bench: the bias net at vbias, with the gates that it charges
{header_lines(header, netlist)}.include "{FIXTURE}"
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vdd}}
Xiref iref vref 0 bench_iref
Ven en 0 {{vdd}}
Venb en_b 0 0
Vbyp byp 0 {byp_level}
Vmode mode 0 {op["mode"]}
Vmodeb mode_b 0 {op["mode_b"]}
Iprobe 0 vbias dc 0 ac 1
Xmirror iref vbias vbn vcas en en_b byp mode_b vdd 0 bias_mirror
Xstage 0 0 gate 0 vdd vbias vcas byp 0 lna_stage
Xbank gate mode 0 cf_bank
Xbuffer vdd out vbn vcas en_b vdd vdd 0 0 lna_buffer
Rl out 0 50
.nodeset v(vbn)=0.7 v(vbias)=0.7 v(gate)=0.7 v(vcas)=1.05 v(xmirror.ref)=0.3 v(iref)=0.75

.control
ac lin 1 {BIAS_PROBE_F} {BIAS_PROBE_F}
wrdata mirror.dat v(vbias)
.endc
.end
"""


def passives_deck(header, netlist):
    side = DESIGN.tank_mim_side
    return f"""model bench: the tank's capacitor and damping resistor
{header_lines(header, netlist)}
Vc a 0 dc 0 ac 1
XCt a 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
Vr b 0 dc 0 ac 1
XRd b 0 0 sky130_fd_pr__res_high_po_5p73 l={DESIGN.damping_length}

.control
ac lin 1 {F_CENTRE} {F_CENTRE}
wrdata passives.dat i(vc) i(vr)
.endc
.end
"""


def taylor(x, y, order=5):
    """Coefficients of y about x = 0: gm, gm2 = gm'/2, gm3 = gm''/6."""
    if x.size < order + 3:
        raise RunError("too few sweep points for the fit")
    coefficients = np.polynomial.polynomial.polyfit(x, y, order)
    return coefficients[1], coefficients[2], coefficients[3]


def one(values, name):
    array = values[name]
    if array.size != 1:
        raise RunError(f"{name}: expected one AC point, got {array.size}")
    return complex(array[0])


def characterise(folder, header, netlist, vdd, temp_c, mode):
    """Parameters of one mode at the sign-off's corner, and the transistor S21 and S11 at the centre."""
    folder = os.path.join(folder, mode)
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    w = 2 * math.pi * F_CENTRE
    mode_level = vdd if mode == "hg" else 0.0

    body = os.path.join(folder, "siewake_top.spice")
    with open(body, "w") as handle:
        handle.write(top_body())
    loads = wire_loads(header)

    # whole circuit
    run_deck(folder, "top", top_deck(header, netlist, body, mode_level))
    measure.require_released(os.path.join(folder, "op_byp.dat"), vdd)
    names = [(node, False) for node in NODES] + [("iddb", False), ("iref", False)]
    _, values = read(folder, "op_nodes.dat", names)
    op = {node: float(values[node][0]) for node in NODES}
    i_ref = float(values["iref"][0])
    _, top_ac = read(folder, "top_ac.dat", [("out", True), ("in", True)])
    transistor = {"s21": 2 * one(top_ac, "out"), "s11": 2 * one(top_ac, "in") - 1}

    # stage
    run_deck(folder, "stage", stage_deck(header, netlist, op, vdd))
    sweep, dc = read(folder, "stage_dc.dat", [("id", False)])
    gm, gm2, gm3 = taylor(sweep - op["gate"], -dc["id"])
    _, gate = read(folder, "stage_gate.dat", [("g", True), ("s", True), ("d", True)])
    _, gate_low = read(folder, "stage_gate_low.dat", [("g", True)])
    _, gate_bypass = read(folder, "stage_gate_bypass.dat", [("g", True)])
    _, source = read(folder, "stage_source.dat", [("g", True), ("s", True), ("d", True)])
    _, drain = read(folder, "stage_drain.dat", [("g", True), ("s", True), ("d", True)])
    _, rfin = read(folder, "stage_rfin.dat", [("r", True), ("l", True)])
    _, noise = read(folder, "stage_noise.dat", [("onoise", False)])
    # currents into the block: -i(V) for a source from the port to ground
    y_gg, y_sg, y_dg = -one(gate, "g"), -one(gate, "s"), -one(gate, "d")
    y_gs, y_ss, y_ds = -one(source, "g"), -one(source, "s"), -one(source, "d")
    y_gd, y_sd, y_dd = -one(drain, "g"), -one(drain, "s"), -one(drain, "d")
    y_rr, y_lr = -one(rfin, "r"), -one(rfin, "l")
    gm_rf = -y_sg.real
    cgs = -y_sg.imag / w
    cb = -y_lr.imag / w

    # bank, buffer, mirror, passives
    run_deck(folder, "bank", bank_deck(header, netlist, op))
    _, bank = read(folder, "bank.dat", [("g", True)])
    y_bank = -one(bank, "g")

    run_deck(folder, "buffer", buffer_deck(header, netlist, op, loads.get("rfout", 0.0)))
    _, buffer_op = read(folder, "buffer_op.dat", [("iddb", False)])
    freq, buffer_ac = read(folder, "buffer_gain.dat", [("out", True), ("iin", True)])
    _, buffer_noise = read(folder, "buffer_noise.dat", [("onoise", False)])
    at_centre = int(np.argmin(abs(freq - F_CENTRE)))

    # the follower's own third order, from two 50 mV tones at its input
    run_deck(folder, "follower_tones", follower_tones_deck(header, netlist, op, loads.get("rfout", 0.0)))
    t, tones = read(folder, "follower_tones.dat", [("out", False)])
    f1, f2 = TONES
    low, fund_1, fund_2, high = measure.tone_amplitudes(t, tones["out"], [2 * f1 - f2, f1, f2, 2 * f2 - f1],
                                                        *TONE_WINDOW)
    follower_ip3 = FOLLOWER_TONE_V * math.sqrt((fund_1 + fund_2) / (low + high))
    y_follower = -buffer_ac["iin"][at_centre]

    bias = {}
    for state, level in (("bypass", vdd), ("filter", 0.0)):
        run_deck(folder, f"mirror_{state}", mirror_deck(header, netlist, op, level))
        _, mirror = read(folder, "mirror.dat", [("v", True)])
        bias[state] = 1 / one(mirror, "v")

    run_deck(folder, "passives", passives_deck(header, netlist))
    _, passives = read(folder, "passives.dat", [("c", True), ("r", True)])

    parameters = Parameters(
        mode=mode, temp_c=temp_c,
        gm=gm, gm2=gm2, gm3=gm3,
        gmb=max(y_ss.real - gm_rf, 0.0),
        cgs=cgs, csb=max(y_ss.imag / w - cgs, 0.0),
        c_gate=y_gg.imag / w, g_gate=max(y_gg.real, 0.0), g_bias_resistor=-one(gate_low, "g").real,
        g_gate_bypass=-one(gate_bypass, "g").real,
        c_gate_source=-y_gs.imag / w, g_gate_source=-y_gs.real,
        g_drain_gate=y_dg.real, c_drain_gate=y_dg.imag / w,
        g_drain_source=-y_ds.real, c_drain_source=-y_ds.imag / w,
        g_gate_drain=-y_gd.real, c_gate_drain=-y_gd.imag / w,
        g_source_drain=-y_sd.real, c_source_drain=-y_sd.imag / w,
        g_out=max(y_dd.real, 0.0), c_out=y_dd.imag / w,
        drain_noise=float(noise["onoise"][0]) ** 2,
        cb=cb, c_rfin_block=max(y_rr.imag / w - cb, 0.0),
        c_bank=y_bank.imag / w, g_bank=max(y_bank.real, 0.0),
        c_tank=-one(passives, "c").imag / w, r_damp=1 / -one(passives, "r").real,
        follower_freq=tuple(freq), follower_gain_re=tuple(buffer_ac["out"].real),
        follower_gain_im=tuple(buffer_ac["out"].imag),
        c_follower=y_follower.imag / w, g_follower=max(y_follower.real, 0.0),
        follower_noise=float(buffer_noise["onoise"][0]) ** 2,
        sink_current=-float(buffer_op["iddb"][0]), follower_ip3=follower_ip3,
        c_wire_rfin=loads.get("rfin", 0.0), c_wire_lgin=loads.get("lgin", 0.0),
        c_wire_gate=loads.get("gate", 0.0), c_wire_source=loads.get("source", 0.0),
        c_wire_drain=loads.get("drain", 0.0),
        v_bias=op["vbias"], i_ref=i_ref,
        r_bias_bypass=1 / bias["bypass"].real, r_bias_filter=1 / bias["filter"].real,
        c_bias=bias["filter"].imag / (2 * math.pi * BIAS_PROBE_F),
    )
    return parameters, transistor, op
