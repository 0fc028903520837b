import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import ROOT, SimulationError, _statements, deck_text, run_deck

sys.path.insert(0, str(ROOT))

from measure.sinefit import MeasureError, fit_harmonics, read_wrdata

TEMPLATE = ROOT / "benches" / "doubler.sp"
FIN_MHZ = 201.75
DRIVE_MVP = 200.0
CORE_PATH = "xdut.xcore."
LINES = {name: port for port, names in (("lower", ("rilp", "riln", "rqlp", "rqln")),
                                       ("upper", ("riup", "riun", "rqup", "rqun"))) for name in names}
OUTPUTS = {"i": ("mip", "min"), "q": ("mqp", "mqn")}
SUPPLIES = ("vdd", "vss", "0")


# PORT GATES

def subcircuits(text):
    cells = {}
    name = None
    for line in _statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"pins": [word.lower() for word in words[2:] if "=" not in word], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["body"].append([word.lower() for word in words if "=" not in word])
    return cells


def flat_devices(cells, cell, nets=None, prefix=""):
    # Kit devices of one cell with every net named by its path below that cell, the cell's
    # own pins kept as they are.
    nets = nets or {}
    devices = []
    for words in cells[cell]["body"]:
        if not words[0].startswith("x"):
            continue
        model, nodes = words[-1], words[1:-1]
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in cells:
            inner = dict(zip(cells[model]["pins"], mapped))
            devices += flat_devices(cells, model, inner, f"{prefix}{words[0]}.")
        else:
            devices.append((model, mapped))
    return devices


def port_gates(netlist_text):
    # The multiplier port gates are the nets returned to the core's lower or upper port
    # return pins through a resistor. A gate belongs to the multiplier whose outputs its device reaches directly
    # (a quad) or through one neighbouring device (a lower pair through its quad).
    cells = subcircuits(netlist_text)
    if "doubler_core" not in cells:
        raise SimulationError("the netlist defines no doubler_core")
    devices = flat_devices(cells, "doubler_core")
    mosfets = [nodes for model, nodes in devices if "fet" in model and len(nodes) == 4]
    resistors = [nodes for model, nodes in devices if "res_" in model]

    gates = {}
    for nodes in resistors:
        for line, other in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
            if line in LINES:
                gates.setdefault(other, LINES[line])

    found = {}
    for gate, port in gates.items():
        reached = set()
        for drain, _, source, _ in (nodes for nodes in mosfets if nodes[1] == gate):
            reached |= {drain, source}
            for inner in {drain, source} - set(SUPPLIES):
                for neighbour in mosfets:
                    if inner in (neighbour[0], neighbour[2]):
                        reached |= {neighbour[0], neighbour[2]}
        sides = [side for side, outputs in OUTPUTS.items() if reached & set(outputs)]
        if len(sides) != 1:
            raise SimulationError(f"port gate {gate} reaches the outputs of {len(sides)} multipliers")
        found.setdefault((sides[0], port), []).append(gate)

    for key in [(side, port) for side in OUTPUTS for port in LINES.values()]:
        if len(found.get(key, [])) != 2:
            raise SimulationError(f"{key[0].upper()} multiplier {key[1]} port has gates {found.get(key, [])}")
    return {key: tuple(sorted(value)) for key, value in found.items()}


# NOISE FLOOR

def noise_floor(a_out, a_lower, a_upper, s_out, s_lower, s_upper):
    # An estimate, because ngspice has no periodic noise analysis: the densities come from .noise
    # at the operating point without signal. Amplitudes are in V peak and densities in V^2/Hz.
    # Port noise near f mixes with the other port's carrier into noise near 2f with gain
    # A_out / A_port, since the product goes as A_L A_U. Half of the summed density is taken as
    # phase noise, against the carrier power A_out^2 / 2:
    #   L = 10 log10((S_total / 2) / (A_out^2 / 2))
    values = {"a_out": a_out, "a_lower": a_lower, "a_upper": a_upper,
              "s_out": s_out, "s_lower": s_lower, "s_upper": s_upper}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise SimulationError(f"{name} is {value!r}, expected a positive number")
    gain_lower = a_out / a_lower
    gain_upper = a_out / a_upper
    total = s_out + gain_lower ** 2 * s_lower + gain_upper ** 2 * s_upper
    return {"gain_lower": gain_lower, "gain_upper": gain_upper, "s_total": total,
            "floor_dbc_hz": 10 * math.log10((total / 2) / (a_out ** 2 / 2))}


# DECK

def control_block(gates):
    fin = FIN_MHZ * 1e6
    ports = {f"{port}_{side}": (CORE_PATH + gates[(side, port)][0], CORE_PATH + gates[(side, port)][1])
             for side, port in sorted(gates)}
    lines = [".control", "run",
             "let vi = v(ioutp) - v(ioutn)",
             "let vq = v(qoutp) - v(qoutn)"]
    lines += [f"let {name} = v({p}) - v({n})" for name, (p, n) in ports.items()]
    lines += ["let fin = 0*time + fin_hz", "let cycles = 0*time + window_cycles",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata noise_tran.dat vi vq " + " ".join(ports) + " fin cycles",
              # The deck's .save list leaves .noise nothing to write, so it is replaced here.
              "delete all", "save onoise_spectrum"]
    # Each noise run leaves its spectrum as the current plot.
    probes = [("out_i", "v(ioutp,ioutn)", 2 * fin), ("out_q", "v(qoutp,qoutn)", 2 * fin)]
    probes += [(name, f"v({p},{n})", fin) for name, (p, n) in ports.items()]
    for name, output, frequency in probes:
        lines += [f"noise {output} VNOISEREF lin 1 {frequency:.9g} {frequency:.9g}",
                  f"wrdata noise_{name}.dat onoise_spectrum"]
    return "\n".join(lines + [".endc"]), [name for name, _, _ in probes], list(ports)


def build_deck(header, netlist, gates):
    text = deck_text(TEMPLATE, f"doubler noise at {FIN_MHZ:g} MHz, {DRIVE_MVP:g} mVp",
                     {"fin_mhz": FIN_MHZ, "ain_mvp": DRIVE_MVP, "code": 16}, header, netlist)
    control, probes, ports = control_block(gates)
    edits = [
        # KLU refuses .noise, so the deck asks for the sparse solver.
        (r"(?m)^\.save .*$", ".options sparse\n.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) "
         + " ".join(f"v({CORE_PATH}{node})" for pair in gates.values() for node in pair)),
        # A 0 V source in the input leg, with an AC value, is the reference that .noise requires.
        (r"(?m)^RSP vcop inp 50$", "RSP vcop inref 50\nVNOISEREF inref inp dc 0 ac 1"),
        (r"(?ms)^\.control$.*?^\.endc$", control),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, lambda match: replacement, text)
        if count != 1:
            raise SimulationError(f"the doubler deck has no single line for {pattern}")
    return text, probes, ports


def read_density(path):
    try:
        data = read_wrdata(path, ["frequency", "onoise_spectrum"])
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    if data["onoise_spectrum"].size != 1:
        raise SimulationError(f"{path}: expected one frequency, found {data['onoise_spectrum'].size}")
    return float(data["onoise_spectrum"][0]) ** 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/noise")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        gates = port_gates(Path(netlist).read_text())
        text, probes, ports = build_deck(header, netlist, gates)
        log = run_deck(text, folder, "the noise deck")
        if re.search(r"(?i)using klu", log):
            raise SimulationError("ngspice ran .noise with KLU")

        try:
            data = read_wrdata(folder / "noise_tran.dat", ["time", "vi", "vq", *ports, "fin", "cycles"])
            fin, cycles = float(data["fin"][0]), int(data["cycles"][0])
            fits = {name: fit_harmonics(data["time"], data[name], fin, cycles)
                    for name in ("vi", "vq", *ports)}
        except MeasureError as error:
            raise SimulationError(f"transient: {error}") from None
        density = {name: read_density(folder / f"noise_{name}.dat") for name in probes}

        results = {}
        for side in OUTPUTS:
            results[side] = noise_floor(
                fits[f"v{side}"]["amp"][2], fits[f"lower_{side}"]["amp"][1], fits[f"upper_{side}"]["amp"][1],
                density[f"out_{side}"], density[f"lower_{side}"], density[f"upper_{side}"])
            results[side].update(a_out=fits[f"v{side}"]["amp"][2], a_lower=fits[f"lower_{side}"]["amp"][1],
                                 a_upper=fits[f"upper_{side}"]["amp"][1])
    except SimulationError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for side, figures in results.items():
        print(f"out_{side}_nv_rthz = {1e9 * math.sqrt(density[f'out_{side}']):.5g}")
        print(f"lower_{side}_nv_rthz = {1e9 * math.sqrt(density[f'lower_{side}']):.5g}")
        print(f"upper_{side}_nv_rthz = {1e9 * math.sqrt(density[f'upper_{side}']):.5g}")
        print(f"gain_lower_{side} = {figures['gain_lower']:.5g}")
        print(f"gain_upper_{side} = {figures['gain_upper']:.5g}")
        print(f"a_out_{side}_mvp = {1e3 * figures['a_out']:.5g}")
        print(f"floor_{side}_dbc_hz = {figures['floor_dbc_hz']:.5g}")
    print(f"noise_floor_dbc_hz = {max(figures['floor_dbc_hz'] for figures in results.values()):.5g}")
    for side, pair in sorted(gates.items()):
        print(f"# {side[0].upper()} {side[1]} port gates {CORE_PATH}{pair[0]}, {CORE_PATH}{pair[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
