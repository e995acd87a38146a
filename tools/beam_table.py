import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
FREQUENCY = 12e9
OMEGA = 2 * math.pi * FREQUENCY
STATES = 8
BITS = 5
CODES = 1 << BITS
MID_CODE = CODES // 2
PAIR_WINDOW = 4  # codes by which a pair may miss exactly opposite codes
# The drawn slice and core, extracted (make extracted)
SLICE = ROOT / "build/pex/phase_shifter.spice"
CORE = ROOT / "build/pex/shifter_array.spice"
SOURCE_OHMS = 50.0
# Inductors this much above mid-code resonance balance the MIM corners. On the extracted core, 1.12 and
# 1.15 gave 14.1 and 13.4 deg of pair error at ff_cold (MIM -10%) against 14.0 and 14.2 deg at ss_hot
# (MIM +10%); 1.09 and 1.18 left 16 and 15 deg at one end.
MIM_BALANCE = 1.12
MIM_CORNERS = ("bcs", "wcs")  # MIM -10% and +10%, for the sensitivity print only

# stack nodes, the LNA input, and the pins where the balun lands beyond the summing wires of the stack ends
TOP, NODE_A, NODE_B, NODE_C, BOTTOM, LNA_IN, PIN_TOP, PIN_BOTTOM = range(8)
STACK_NODES = 8
WIRE_Q = 30
# (sp, sn) of each slice: bank switch sides face the stack ends in slices 1 and 4 and B in slices 2 and 3
SLICE_PORTS = [(NODE_A, TOP), (NODE_A, NODE_B), (NODE_C, NODE_B), (NODE_C, BOTTOM)]


def state_angles():
    """Arrival angle (deg) and progressive phase psi (deg) of each state."""
    angles = [math.degrees(math.asin((2 * s - 7) / 7 * math.sin(math.pi / 4))) for s in range(STATES)]
    return angles, [180 * math.sin(math.radians(a)) for a in angles]


# SPICE EXTRACTION

def _includes(netlists, *names):
    return "".join(f".include {Path(netlists) / name}\n" for name in names)


def _port_sources(prefix, nodes, driven):
    return "".join(f"V{prefix}_{i} {node} 0 dc 0 ac {1 if i == driven else 0}\n" for i, node in enumerate(nodes))


def _print_matrix(label, prefix, size):
    """Control lines that echo every Y entry: current into port i with port j driven."""
    lines = []
    for j in range(size):
        for i in range(size):
            lines.append(f"let yr = -real(v{prefix}{j}_{i}#branch)")
            lines.append(f"let yi = -imag(v{prefix}{j}_{i}#branch)")
            lines.append(f"echo {label} {i} {j} $&yr $&yi")
    return lines


def _read_matrices(text, label, size):
    """{key: matrix} from lines 'label key... i j re im'; keys are the words between label and i."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        *key, i, j, real, imaginary = words[1:]
        matrix = found.setdefault(tuple(key), np.full((size, size), np.nan, complex))
        matrix[int(i), int(j)] = float(real) + 1j * float(imaginary)
    for key, matrix in found.items():
        if not np.all(np.isfinite(matrix)):
            raise RuntimeError(f"{label} {' '.join(key)}: an entry is missing or not a number")
    return found


def slice_admittances(folder, caps=("typ",)):
    """Y of the drawn slice (ap, an, sp, sn) for every flip and code, at each MIM corner named: {cap: array[2, 32, 4, 4]}."""
    result = {}
    for cap in caps:
        body = [f"* slice admittance at cap {cap}", spicerun.header("tt", cap),
                f".include {SLICE}", f".include {spicerun.STDCELLS}",
                "Vvdd vdd 0 dc {vdd}",
                # the control lines come from kit buffers, as in the top
                "Vflip flip_in 0 dc 0", "Xbuf_flip flip flip_in vdd 0 sg13g2_buf_4",
                "Xinv_flip flip_b flip vdd 0 sg13g2_inv_4",
                *(f"Vcode{b} code{b}_in 0 dc 0\nXbuf_code{b} code{b} code{b}_in vdd 0 sg13g2_buf_4" for b in range(BITS))]
        for j in range(4):
            nodes = [f"p{j}_{i}" for i in range(4)]
            body.append(f"Xslice{j} {' '.join(nodes)} flip flip_b {' '.join(f'code{b}' for b in range(BITS))} vdd 0 phase_shifter")
            body.append(_port_sources(f"p{j}", nodes, j))
        control = [".control", "set num_threads=1"]
        for flip in (0, 1):
            for code in range(CODES):
                control.append(f"alter vflip dc={1.2 * flip}")
                control += [f"alter vcode{b} dc={1.2 * ((code >> b) & 1)}" for b in range(BITS)]
                control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
                control += [line.replace("echo Y", f"echo Y {flip} {code}") for line in _print_matrix("Y", "p", 4)]
                control.append("destroy all")
        control += [".endc", ".end"]
        text = spicerun.run("\n".join(body + control) + "\n", folder, f"slice_{cap}")
        matrices = _read_matrices(text, "Y", 4)
        if len(matrices) != 2 * CODES:
            raise RuntimeError(f"slice run at cap {cap} gave {len(matrices)} of {2 * CODES} matrices")
        array = np.zeros((2, CODES, 4, 4), complex)
        for (flip, code), matrix in matrices.items():
            array[int(flip), int(code)] = matrix
        result[cap] = array
    return result


def block_admittance(folder, name, subckt, ports, includes, extra="", cap="typ"):
    """Y of a passive block seen at its ports (others to ground through vss = 0)."""
    body = [f"* {name} admittance", spicerun.header("tt", cap), includes, extra]
    for j in range(len(ports)):
        nodes = [f"q{j}_{i}" for i in range(len(ports))]
        body.append(f"X{name}{j} {' '.join(nodes)} {subckt}")
        body.append(_port_sources(f"q{j}", nodes, j))
    control = [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               *_print_matrix("Y", "q", len(ports)), ".endc", ".end"]
    text = spicerun.run("\n".join(body + control) + "\n", folder, name + "_" + cap)
    matrices = _read_matrices(text, "Y", len(ports))
    if list(matrices) != [()]:
        raise RuntimeError(f"{name}: no admittance read")
    return matrices[()]


def lna_input_admittance(netlists, folder, cap="typ"):
    """LNA input admittance at 12 GHz with its bias on, input held at 0 V DC as the balun holds it."""
    body = ["* lna input", spicerun.header("tt", cap),
            _includes(netlists, "lna.spice", "lna_bias.spice"),
            "Vvcc vcc 0 dc {vcc}", "Ven en 0 dc {vdd}",
            "Xlna in out vcc 0 bias cascode lna", "Xbias en vcc 0 bias cascode lna_bias",
            "Rload out 0 50", "Vin in 0 dc 0 ac 1",
            ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let yr = -real(vin#branch)", "let yi = -imag(vin#branch)", "echo YIN $&yr $&yi", ".endc", ".end"]
    text = spicerun.run("\n".join(body) + "\n", folder, "lna_input_" + cap)
    match = re.search(r"^YIN (\S+) (\S+)", text, re.M)
    if not match:
        raise RuntimeError("LNA input admittance not read")
    return float(match[1]) + 1j * float(match[2])


def inductor_values():
    """Outer and inner shunt inductance and each summing wire's estimate, henries."""
    text = (ROOT / "spice/shunt_inductances.spice").read_text()
    values = dict(re.findall(r"(lsh_outer|lsh_inner|lsum)=\{?(?:wire_l_scale\*)?([-+0-9.eE]+)p", text))
    return tuple(float(values[name]) * 1e-12 for name in ("lsh_outer", "lsh_inner", "lsum"))


# COMPOSITION

def stamp(matrix, nodes, block):
    for i, a in enumerate(nodes):
        for j, b in enumerate(nodes):
            if a is not None and b is not None:
                matrix[..., a, b] += block[..., i, j]


def lumped(inductance, quality):
    """Admittance of an inductor with series loss for its Q at 12 GHz."""
    return 1 / (1j * OMEGA * inductance + OMEGA * inductance / quality)


def part_values():
    """The drawn coil's lead and substrate capacitance at typical values (spice/inductor_parts.spice)."""
    text = (ROOT / "spice/inductor_parts.spice").read_text()
    scale = {"f": 1e-15, "p": 1e-12, "": 1.0}
    values = {name: float(number) * scale[unit]
              for name, number, unit in re.findall(r"\b(coil_\w+)=([-+0-9.eE]+)([fp]?)(?=\s|$)", text)}
    return values["coil_lead_l"], values["coil_lead_r"], values["coil_csub"]


def shunt_part(inductance, quality, parts=None):
    """2x2 admittance of a shunt inductor as spice/shunt_inductor.spice draws it: half the lead at each end, the
    capacitance to substrate at each end of the coil, and the coil with its series loss."""
    lead_l, lead_r, csub = parts or part_values()
    half_lead = 1 / (1j * OMEGA * lead_l / 2 + lead_r / 2)
    coil = lumped(inductance, quality)
    # nodes: p n end_p end_n
    y = np.zeros((4, 4), complex)
    stamp(y, [0, 2], two_terminal(half_lead))
    stamp(y, [1, 3], two_terminal(half_lead))
    stamp(y, [2, 3], two_terminal(coil))
    y[2, 2] += 1j * OMEGA * csub
    y[3, 3] += 1j * OMEGA * csub
    outer, inner = slice(0, 2), slice(2, 4)
    return y[outer, outer] - y[outer, inner] @ np.linalg.solve(y[inner, inner], y[inner, outer])


def two_terminal(admittance):
    return np.array([[admittance, -admittance], [-admittance, admittance]])


def element_norton(feed, slice_y, antenna_load, inductor):
    """Reduce source, feed line and slice to (sp, sn): returns (Y 2x2, J 2) for a 1 V source, batched over slice_y."""
    # nodes: fin_p fin_n ap an | sp sn
    shape = slice_y.shape[:-2]
    y = np.zeros(shape + (6, 6), complex)
    stamp(y, [0, 1], np.broadcast_to(two_terminal(1 / SOURCE_OHMS), shape + (2, 2)))
    stamp(y, [0, 1, 2, 3], np.broadcast_to(feed, shape + (4, 4)))
    stamp(y, [2, 3, 4, 5], slice_y)
    y[..., 2, 2] += antenna_load
    y[..., 3, 3] += antenna_load
    stamp(y, [4, 5], np.broadcast_to(inductor, shape + (2, 2)))
    current = np.zeros(shape + (6,), complex)
    current[..., 0], current[..., 1] = 1 / SOURCE_OHMS, -1 / SOURCE_OHMS
    inner, outer = slice(0, 4), slice(4, 6)
    solved = np.linalg.solve(y[..., inner, inner], np.concatenate([y[..., inner, outer], current[..., inner, None]], axis=-1))
    reduced = y[..., outer, outer] - y[..., outer, inner] @ solved[..., :2]
    injected = current[..., outer] - (y[..., outer, inner] @ solved[..., 2:])[..., 0]
    return reduced, injected


class Chain:
    """Everything the search needs at one MIM corner."""

    def __init__(self, slices, feed, balun, lna, inductors, inductor_q=15):
        outer, inner, wire = inductors
        self.lna = lna
        self.fixed = np.zeros((STACK_NODES, STACK_NODES), complex)
        stamp(self.fixed, [PIN_TOP, PIN_BOTTOM, LNA_IN], balun)
        self.fixed[LNA_IN, LNA_IN] += lna
        for node, pin in ((TOP, PIN_TOP), (BOTTOM, PIN_BOTTOM)):
            stamp(self.fixed, [node, pin], two_terminal(lumped(wire, WIRE_Q)))
        self.elements = []
        for index in range(4):
            inductance = outer if index in (0, 3) else inner
            self.elements.append(element_norton(feed, slices, 0j, shunt_part(inductance, inductor_q)))

    def responses(self, flips, codes):
        """LNA-input voltage for each element driven alone with 1 V: array[N, 4]. flips, codes: int arrays [N, 4]."""
        count = flips.shape[0]
        y = np.broadcast_to(self.fixed, (count, STACK_NODES, STACK_NODES)).copy()
        currents = np.zeros((count, STACK_NODES, 4), complex)
        for index, (sp, sn) in enumerate(SLICE_PORTS):
            reduced, injected = self.elements[index]
            block = reduced[flips[:, index], codes[:, index]]
            stamp(y, [sp, sn], block)
            source = injected[flips[:, index], codes[:, index]]
            currents[:, sp, index] += source[:, 0]
            currents[:, sn, index] += source[:, 1]
        return np.linalg.solve(y, currents)[:, LNA_IN, :]

    def figures(self, flips, codes, psi_deg):
        """(loss dB, pair errors deg [N, 3], slope error deg) for states with progressive phase psi."""
        response = self.responses(flips, codes)
        psi = np.radians(np.asarray(psi_deg))[..., None]
        total = (response * np.exp(-1j * np.arange(4) * psi)).sum(axis=1)
        power = 0.5 * np.abs(total) ** 2 * self.lna.real
        available = 4 / (8 * SOURCE_OHMS)
        loss = -10 * np.log10(power / available)
        phases = np.degrees(np.angle(response))
        pairs = phase.wrap(np.diff(phases, axis=1) - np.degrees(psi))
        return loss, pairs


# SEARCH

def candidates():
    """Every flip pattern, with elements 1 and 4 and 2 and 3 near equal and opposite codes."""
    rows = []
    for flips in range(16):
        for outer in range(CODES):
            for inner in range(CODES):
                for d4 in range(-PAIR_WINDOW, PAIR_WINDOW + 1):
                    for d3 in range(-PAIR_WINDOW, PAIR_WINDOW + 1):
                        c4, c3 = CODES - outer + d4, CODES - inner + d3
                        if 0 <= c4 < CODES and 0 <= c3 < CODES:
                            rows.append((flips & 1, flips >> 1 & 1, flips >> 2 & 1, flips >> 3 & 1, outer, inner, c3, c4))
    table = np.array(rows, dtype=int)
    return table[:, :4], table[:, 4:]


def search(chain, loss_margin_db):
    """Per state, at tt: among candidates within loss_margin_db of the least loss, the least pair RMS."""
    angles, psis = state_angles()
    flips, codes = candidates()
    picked = []
    for state, psi in enumerate(psis):
        loss, pairs = chain.figures(flips, codes, psi)
        pair_rms = np.sqrt((pairs ** 2).mean(axis=1))
        allowed = loss <= loss.min() + loss_margin_db
        score = np.where(allowed, pair_rms + 0.01 * loss, np.inf)
        best = int(np.argmin(score))
        picked.append((flips[best], codes[best]))
        print(f"state {state} angle {angles[state]:+6.1f} psi {psi:+7.1f}: flips {flips[best]} codes {codes[best]}"
              f" loss {loss[best]:.2f} dB (best {loss.min():.2f}), pair rms {pair_rms[best]:.2f}")
    return picked


# OUTPUT

def write_tables(picked, out):
    flip_word = sum(int(bit) << (4 * s + e) for s, (flips, _) in enumerate(picked) for e, bit in enumerate(flips))
    code_word = sum(int(code) << (20 * s + 5 * e) for s, (_, codes) in enumerate(picked) for e, code in enumerate(codes))
    svh = ["// Generated by tools/beam_table.py (make table); do not edit.",
           f"localparam logic [31:0]  BEAM_FLIP = 32'h{flip_word:08x};",
           f"localparam logic [159:0] BEAM_CODE = 160'h{code_word:040x};"]
    (out / "rtl").mkdir(parents=True, exist_ok=True)
    (out / "rtl/beam_table.svh").write_text("\n".join(svh) + "\n")

    def expression(states):
        return "+".join(f"(s=={state})" for state in states) or "0"

    spice = ["* Generated by tools/beam_table.py (make table); do not edit.",
             "* Control levels (0 or 1) of each beam state s; the .param forms follow a deck parameter state."]
    lines = [f"flip{element + 1}" for element in range(4)]
    lines += [f"code{element + 1}_{bit}" for element in range(4) for bit in range(BITS)]
    for line in lines:
        if line.startswith("flip"):
            states = [s for s, (flips, _) in enumerate(picked) if flips[int(line[4]) - 1]]
        else:
            element, bit = int(line[4]) - 1, int(line[6])
            states = [s for s, (_, codes) in enumerate(picked) if codes[element] >> bit & 1]
        spice.append(f".func level_{line}(s) {{{expression(states)}}}")
    spice += [f".param t_{line}={{level_{line}(state)}}" for line in lines]
    start, end = steer_pair(picked)
    spice.append(f".param steer_from={start} steer_to={end}")
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice/beam_table.spice").write_text("\n".join(spice) + "\n")


def steer_pair(picked):
    """The two states with the largest control change: most crossover flips, then the largest code steps."""
    best, pair = None, None
    for start in range(STATES):
        for end in range(STATES):
            if start == end:
                continue
            flips = int(np.sum(picked[start][0] != picked[end][0]))
            steps = int(np.sum(np.abs(picked[start][1].astype(int) - picked[end][1].astype(int))))
            if best is None or (flips, steps) > best:
                best, pair = (flips, steps), (start, end)
    return pair


def tune_inductors(slices, feed, balun, lna):
    """Outer inductance that resonates an outer element at mid-code, then the inner one that aligns the phases."""
    wire = inductor_values()[2]
    mid = np.zeros((1, 4), int) + MID_CODE
    difference = np.array([1, -1])

    def port_susceptance(inductance):
        reduced, _ = element_norton(feed, slices[0, MID_CODE], 0j, shunt_part(inductance, 15))
        return (difference @ reduced @ difference / 4).imag

    # the coil with its lead and substrate capacitance that cancels the port's susceptance at mid-code
    low, high = 20e-12, 400e-12
    for _ in range(60):
        outer = (low + high) / 2
        low, high = (low, outer) if port_susceptance(outer) > 0 else (outer, high)
    best = None
    for inner in np.arange(0.6, 1.05, 0.005) * outer:
        response = Chain(slices, feed, balun, lna, (outer, inner, wire)).responses(np.array([[0, 1, 0, 1]]), mid)[0]
        error = abs(np.degrees(np.angle(response[0] / response[1])))
        if best is None or error < best[0]:
            best = (error, inner)
    print(f"lsh_outer {outer * 1e12:.1f} pH (the coil, besides its lead) resonates mid-code; lsh_inner {best[1] * 1e12:.1f} pH aligns"
          f" inner and outer elements within {best[0]:.1f} deg")
    print(f"with the MIM balance of {MIM_BALANCE}: lsh_outer={outer * MIM_BALANCE * 1e12:.1f}p"
          f" lsh_inner={best[1] * MIM_BALANCE * 1e12:.1f}p")


def read_table(path=ROOT / "rtl/beam_table.svh"):
    """The committed table as [(flips, codes)] per state."""
    text = Path(path).read_text()
    flips = re.search(r"BEAM_FLIP = 32'h([0-9a-fA-F]{8});", text)
    codes = re.search(r"BEAM_CODE = 160'h([0-9a-fA-F]{40});", text)
    if not flips or not codes:
        raise ValueError(f"{path}: no table found")
    flip_word, code_word = int(flips[1], 16), int(codes[1], 16)
    return [(np.array([flip_word >> (4 * s + e) & 1 for e in range(4)]),
             np.array([code_word >> (20 * s + 5 * e) & 31 for e in range(4)])) for s in range(STATES)]


def loss_budget(slices, netlists, folder):
    """Worst-state loss of the committed table at tt with one loss mechanism taken out at a time."""
    picked = read_table()
    flips = np.array([p[0] for p in picked])
    codes = np.array([p[1] for p in picked])
    _, psis = state_angles()
    feed_file = f".include {ROOT / 'spice/feed_line.spice'}"
    balun_file = f".include {ROOT / 'spice/balun.spice'}"
    lna = lna_input_admittance(netlists, folder)
    parts = {
        "as designed": dict(),
        "shunt inductors lossless": dict(inductor_q=1e9),
        "feed lines lossless": dict(feed="0 feed_line qline=1e9"),
        "no common-mode path at the feed lines": dict(feed="0 feed_line rcm=1e12"),
        "balun lossless": dict(balun="0 balun qwind=1e9"),
        "LNA input matched": dict(lna=1 / SOURCE_OHMS),
    }
    print("worst-state loss at tt, dB")
    reference = None
    for name, change in parts.items():
        feed = block_admittance(folder, "feed", change.get("feed", "0 feed_line"), ["inp", "inn", "outp", "outn"], feed_file)
        balun = block_admittance(folder, "balun", change.get("balun", "0 balun"), ["top", "bottom", "out"], balun_file)
        chain = Chain(slices, feed, balun, change.get("lna", lna), inductor_values(),
                      change.get("inductor_q", 15))
        loss, _ = chain.figures(flips, codes, np.array(psis))
        reference = loss.max() if reference is None else reference
        print(f"  {name:40s} {loss.max():6.2f}  ({reference - loss.max():+.2f})")


def sensitivity(netlists, folder):
    """Each element's phase change from MIM -10% to +10% at tt MOS, for every state of the committed table."""
    slices = slice_admittances(folder, ("typ", *MIM_CORNERS))
    chains = {cap: compose_chain(slices[cap], netlists, folder, cap) for cap in slices}
    picked = read_table()
    flips = np.array([p[0] for p in picked])
    codes = np.array([p[1] for p in picked])
    angles, psis = state_angles()
    phases = {cap: np.degrees(np.angle(chain.responses(flips, codes))) for cap, chain in chains.items()}
    change = phase.wrap(phases["wcs"] - phases["bcs"])
    print("state  angle   codes            element phase at typ MIM, deg    change bcs to wcs, deg         pair rms bcs/typ/wcs")
    for state in range(STATES):
        rms = [phase.rms(chains[cap].figures(flips[state:state + 1], codes[state:state + 1], psis[state])[1])
               for cap in ("bcs", "typ", "wcs")]
        print(f"{state:5d} {angles[state]:+6.1f}  {' '.join(f'{c:2d}' for c in codes[state])}"
              f"   {' '.join(f'{p:+7.1f}' for p in phases['typ'][state])}"
              f"   {' '.join(f'{c:+6.1f}' for c in change[state])}"
              f"   {rms[0]:5.1f} {rms[1]:5.1f} {rms[2]:5.1f}")
    whole = [phase.rms(chains[cap].figures(flips, codes, np.array(psis))[1]) for cap in ("bcs", "typ", "wcs")]
    print(f"pair rms over the table: {whole[0]:.2f} (bcs), {whole[1]:.2f} (typ), {whole[2]:.2f} (wcs) deg")

    # The inner inductors are tuned at typical MIM; this shows whether their offset holds at both corners.
    mid = np.full((1, 4), MID_CODE)
    offsets = [np.degrees(np.angle(np.divide(*chains[cap].responses(np.array([[0, 1, 0, 1]]), mid)[0][:2])))
               for cap in ("bcs", "typ", "wcs")]
    print(f"outer less inner element at mid-code: {offsets[0]:+.2f} (bcs), {offsets[1]:+.2f} (typ),"
          f" {offsets[2]:+.2f} (wcs) deg")


def confirm(picked, chain, out, netlists, folder):
    """Run the beam bench deck at tt on the fresh table and compare it with the composition."""
    import beam

    deck = spicerun.bench_deck("beam.sp", "tt", netlists, out / "spice/beam_table.spice", CORE)
    text = spicerun.run(deck, folder, "confirm")
    (folder / "run.log").write_text(text)
    losses, phases = beam.figures(beam.read(folder / "run.log"), phase.state_psis())
    pairs = phase.pair_errors(phases, phase.state_psis())
    _, psis = state_angles()
    flips = np.array([p[0] for p in picked])
    codes = np.array([p[1] for p in picked])
    composed, composed_pairs = chain.figures(flips, codes, np.array(psis))
    print("state  loss composed/direct dB   pair rms composed/direct deg")
    for state in range(STATES):
        print(f"{state:5d}  {composed[state]:8.2f} {losses[state]:8.2f}"
              f"   {phase.rms(composed_pairs[state]):8.2f} {phase.rms(pairs[state]):8.2f}")
    print(f"direct: worst loss {losses.max():.2f} dB, pair rms {phase.rms(pairs):.2f} deg")
    worst = np.max(np.abs(composed - losses))
    if worst > 0.3:
        raise RuntimeError(f"composition and direct run differ by {worst:.2f} dB")


def blocks(netlists, folder, cap="typ"):
    """Feed line, balun and LNA input admittances at tt with one MIM corner."""
    feed = block_admittance(folder, "feed", "0 feed_line", ["inp", "inn", "outp", "outn"],
                            f".include {ROOT / 'spice/feed_line.spice'}")
    balun = block_admittance(folder, "balun", "0 balun", ["top", "bottom", "out"],
                             f".include {ROOT / 'spice/balun.spice'}", cap=cap)
    return feed, balun, lna_input_admittance(netlists, folder, cap)


def compose_chain(slices, netlists, folder, cap="typ"):
    return Chain(slices, *blocks(netlists, folder, cap), inductor_values())


def main():
    parser = argparse.ArgumentParser(description="Search the beam table from block admittances, write it and confirm it")
    parser.add_argument("--out", type=Path, default=ROOT)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/netlist")
    parser.add_argument("--work", type=Path, default=ROOT / "build/table")
    # The margin trades phase for the spacing of the beams. On the extracted core, composed at MIM +10%,
    # the burst's selectivity is 1.17 dB at 0.3 dB and 1.65 dB at 0.15 dB, for 0.3 deg more pair error.
    # On the rebuilt core, 0.15 dB left state 5 only 0.94 dB ahead of its neighbours in the burst at ss_cold;
    # 0.05 dB gave 1.60 dB in the cascade's AC at that corner.
    parser.add_argument("--loss-margin", type=float, default=0.05)
    parser.add_argument("--tune", action="store_true", help="print the shunt inductances for spice/shunt_inductances.spice and stop")
    parser.add_argument("--budget", action="store_true", help="print the committed table's loss by mechanism and stop")
    parser.add_argument("--sensitivity", action="store_true",
                        help="print each element's phase change between the MIM corners for the committed table and stop")
    arguments = parser.parse_args()

    if arguments.sensitivity:
        sensitivity(arguments.netlists, arguments.work)
        return
    slices = slice_admittances(arguments.work)
    if arguments.budget:
        loss_budget(slices["typ"], arguments.netlists, arguments.work)
        return
    if arguments.tune:
        tune_inductors(slices["typ"], *blocks(arguments.netlists, arguments.work))
        return
    chain = compose_chain(slices["typ"], arguments.netlists, arguments.work)
    picked = search(chain, arguments.loss_margin)
    write_tables(picked, arguments.out)
    confirm(picked, chain, arguments.out, arguments.netlists, arguments.work / "confirm")


if __name__ == "__main__":
    main()
