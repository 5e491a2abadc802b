# ------------------------------------------------------------------------------
# model.py: charge model of the compensated Hadamard split
# ------------------------------------------------------------------------------
"""Phase-by-phase charge model of krihad.

The macro is a set of capacitors between nodes, joined in each phase by
closed switches into groups. A group that holds a source (VCM, VIN, or a
node that an earlier phase left floating and a source now drives) sits at
that source's level. Every other group keeps the charge that its capacitor
plates carried when the previous phase ended, plus the charge that the
switches left on it as they opened:

    sum over the group's plates of C (V_group - V_far) = Q_previous + q_switch(V)

except the group that holds an OTA output, where the OTA supplies charge
and the group instead obeys the OTA's own transfer, taken from its DC
sweep at the corner:

    V_inn = f(V_out),    f from the open-loop curve, offset included

This is the discrete-time charge analysis of switched-capacitor filters in
"Analog MOS Integrated Circuits for Signal Processing" (Gregorian and
Temes), Chapter 5, applied to the compensated scheme of "A Switched-Capacitor
Hadamard Filter Bank in 0.35 um CMOS" (M.Sc. thesis, in Portuguese),
Sections 2.1.2 and 2.1.3, in which every sampled charge exists twice and the
auxiliary capacitor Ca stores the OTA input error of the estimate. Finite
gain, the parasitic ratio at the summing and x nodes and the switch charge
all enter through these equations, so the residue of the duplicated scheme
falls as 1/A^2 where a single copy leaves 1/A (residue_single,
residue_duplicated).

Settling is applied to each OTA's charge at the end of its phase: a slewing
part at the tail current into the load that the output sees, then the tail
of real poles in cascade: the loop's tau = C_load / (beta gm) read from the
same network, the RC of a unit plate through its two switches where sampled
plates are transferred and, after the loop, the RC through which a node
outside it follows: H0's odd plates taking VD from the delay in 1B, and the
output pin with the next stage's plate in 1A. Each phase runs from its rise,
measured on the clock generator at the corner, to the read edge.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm
from scipy.optimize import fsolve

VCM = 0.9
GROUND = "gnd"


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Closed forms for the design review
# ------------------------------------------------------------------------------

def residue_single(gain, load_ratio):
    """Relative tap error of one copy: -k / (A + k), k = C_total / C_f."""
    return -load_ratio / (gain + load_ratio)


def residue_duplicated(gain, load_ratio, estimate_ratio):
    """Relative tap error after the Ca correction: the estimate's own error
    e_est = -k_e / (A + k_e) reaches the output scaled by k / (A + k)."""
    estimate_error = -estimate_ratio / (gain + estimate_ratio)
    return estimate_error * load_ratio / (gain + load_ratio)


def kt_over_c_uv(capacitance_f, temp_c):
    """rms voltage of kT/C in uV."""
    return 1e6 * np.sqrt(1.380649e-23 * (temp_c + 273.15) / capacitance_f)


def two_pole_tail(time_s, tau_s, input_tau_s=0.0):
    """Error left by a unit step through two real poles, the OTA loop and the
    switched plates' own RC: (t1 e^(-t/t1) - t2 e^(-t/t2)) / (t1 - t2)."""
    if input_tau_s <= 0.0:
        return np.exp(-time_s / tau_s)
    if abs(tau_s - input_tau_s) < 1e-6 * tau_s:
        return (1.0 + time_s / tau_s) * np.exp(-time_s / tau_s)
    return ((tau_s * np.exp(-time_s / tau_s) - input_tau_s * np.exp(-time_s / input_tau_s))
            / (tau_s - input_tau_s))


def pole_chain_tail(time_s, taus):
    """Error left by a unit step through first-order lags in cascade, from
    the chain's state matrix, so that equal poles need no special case."""
    taus = [tau for tau in taus if tau > 0.0]
    if len(taus) <= 2:
        return two_pole_tail(time_s, *taus)
    size = len(taus)
    matrix = np.zeros((size + 1, size + 1))
    for number, tau in enumerate(taus):
        matrix[number, number] = -1.0 / tau
        matrix[number, number - 1 if number else size] = 1.0 / tau
    # the last state is the unit input, held constant
    state = expm(matrix * time_s) @ np.concatenate((np.zeros(size), [1.0]))
    return float(1.0 - state[size - 1])


def settled_fraction(step_v, linear_v, slew_v_per_s, tau_s, time_s, input_tau_s=0.0,
                     output_tau_s=0.0):
    """Part of a step still unsettled after time_s: slewing at slew_v_per_s
    until the error falls to linear_v, then the tail of the loop pole, the
    plate pole ahead of it and the sampling pole after it."""
    step = abs(step_v)
    if step == 0.0:
        return 0.0
    if (tau_s <= 0.0 or slew_v_per_s <= 0.0 or linear_v <= 0.0 or input_tau_s < 0.0
            or output_tau_s < 0.0):
        raise ModelError("settling needs a positive tau, slew rate and linear range")
    poles = (tau_s, input_tau_s, output_tau_s)
    if step > linear_v:
        slewing = (step - linear_v) / slew_v_per_s
        if slewing >= time_s:
            return (step - slew_v_per_s * time_s) / step
        return linear_v * pole_chain_tail(time_s - slewing, poles) / step
    return pole_chain_tail(time_s, poles)


def tap_gap_pp(predicted, measured, ideal):
    """Largest difference between two sets of signed tap errors, in points:
    100 |t_model - t_transistor| / |t_ideal| over every tap."""
    gaps = []
    for name, target in ideal.items():
        if name not in predicted or name not in measured:
            raise ModelError(f"no {name} to compare")
        gaps.append(100.0 * abs(predicted[name] - measured[name]) / abs(target))
    if not gaps:
        raise ModelError("no taps to compare")
    if not np.all(np.isfinite(gaps)):
        raise ModelError("a tap is not a number")
    return max(gaps)


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

@dataclass
class Ota:
    """Open-loop DC transfer, and transconductance and tail current against
    the output level, all with the non-inverting input on VCM."""
    input_v: np.ndarray
    output_v: np.ndarray
    level_v: np.ndarray
    gm_s: np.ndarray
    tail_a: np.ndarray

    def __post_init__(self):
        for values in (self.input_v, self.output_v, self.level_v, self.gm_s, self.tail_a):
            if not np.all(np.isfinite(values)):
                raise ModelError("the OTA tables hold a value that is not a number")
        order = np.argsort(self.output_v)
        self._out = np.asarray(self.output_v)[order]
        self._in = np.asarray(self.input_v)[order]
        if np.any(np.diff(self._out) <= 0):
            keep = np.concatenate(([True], np.diff(self._out) > 0))
            self._out, self._in = self._out[keep], self._in[keep]
        if len(self._out) < 10 or self._out[0] > 0.4 or self._out[-1] < 1.4:
            raise ModelError("the OTA transfer does not span the 0.4 V to 1.4 V window")
        if len(self.level_v) < 2 or np.any(np.asarray(self.gm_s) <= 0) or np.any(np.asarray(self.tail_a) <= 0):
            raise ModelError("the OTA needs a positive gm and tail current at two levels or more")

    def input_at(self, output):
        """V_inn at which the OTA holds V_out with no output current."""
        return np.interp(output, self._out, self._in)

    def gain(self, output, span=0.02):
        low, high = self.input_at(output - span), self.input_at(output + span)
        return 2 * span / abs(low - high)

    def offset(self):
        return float(self.input_at(VCM) - VCM)

    def gm(self, output):
        return float(np.interp(output, self.level_v, self.gm_s))

    def tail(self, output):
        return float(np.interp(output, self.level_v, self.tail_a))


# ------------------------------------------------------------------------------
# Switch charge
# ------------------------------------------------------------------------------

@dataclass
class SwitchCharge:
    """Charge that an opening switch leaves on its holding side, by kind,
    against the held level (C)."""
    levels: dict = field(default_factory=dict)

    def charge(self, kind, level):
        if kind not in self.levels:
            raise ModelError(f"no switch charge for {kind}")
        volts, charges = self.levels[kind]
        return float(np.interp(level, volts, charges))


# ------------------------------------------------------------------------------
# Network and phase solution
# ------------------------------------------------------------------------------

@dataclass
class Phase:
    closed: list
    otas: list                       # (name, inn node, out node)
    openings: list = field(default_factory=list)   # (holding node, kind), as the phase ends
    time_s: float = 0.0
    input_tau_s: dict = field(default_factory=dict)  # OTA name -> RC of the plates it takes charge from
    output_tau_s: dict = field(default_factory=dict)  # OTA name -> RC to plates sampling it off the loop


class Network:
    def __init__(self, capacitors, otas):
        self.capacitors = [(a, b, float(c)) for a, b, c in capacitors if c > 0]
        nodes = {GROUND}
        for a, b, _ in self.capacitors:
            nodes.update((a, b))
        self.nodes = sorted(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.otas = otas
        self.size = len(self.nodes)

    # groups of nodes joined by closed switches
    def groups(self, closed):
        parent = list(range(self.size))

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, b in closed:
            if a not in self.index or b not in self.index:
                raise ModelError(f"switch {a}-{b} joins a node that has no capacitor")
            parent[root(self.index[a])] = root(self.index[b])
        return [root(node) for node in range(self.size)]

    def plate_charges(self, voltages):
        """Charge on each node's plates, sum of C (V_node - V_far)."""
        charge = np.zeros(self.size)
        for a, b, c in self.capacitors:
            ia, ib = self.index[a], self.index[b]
            charge[ia] += c * (voltages[ia] - voltages[ib])
            charge[ib] += c * (voltages[ib] - voltages[ia])
        return charge

    def solve(self, phase, sources, previous, injected, active=True, delivered=None):
        """Node voltages at the end of a phase.

        sources: fixed levels by node; previous: node voltages as the last
        phase ended; injected: switch charge by node; active: OTA groups obey
        the OTA (True) or keep their charge (False); delivered: extra charge
        by OTA name when active is False (the settling step)."""
        owner = self.groups(phase.closed)
        roots = sorted(set(owner))
        fixed = {}
        for node, level in sources.items():
            if node in self.index:
                group = owner[self.index[node]]
                if group in fixed and abs(fixed[group] - level) > 1e-12:
                    raise ModelError(f"two sources meet at {node}")
                fixed[group] = level
        free = [group for group in roots if group not in fixed]
        position = {group: number for number, group in enumerate(free)}

        charge_before = self.plate_charges(previous)
        for node, charge in injected.items():
            charge_before[self.index[node]] += charge
        held = np.zeros(len(free))
        for node in range(self.size):
            if owner[node] in position:
                held[position[owner[node]]] += charge_before[node]

        # linear part: charge rows
        matrix = np.zeros((len(free), len(free)))
        constant = np.zeros(len(free))
        for a, b, c in self.capacitors:
            for near, far in ((a, b), (b, a)):
                group = owner[self.index[near]]
                if group not in position:
                    continue
                row = position[group]
                matrix[row, row] += c
                far_group = owner[self.index[far]]
                if far_group in position:
                    matrix[row, position[far_group]] -= c
                else:
                    constant[row] += c * fixed[far_group]
        rhs = held + constant

        ota_rows = {}
        for name, inn, out in phase.otas:
            group = owner[self.index[out]]
            if group not in position:
                raise ModelError(f"OTA {name} drives a source")
            ota_rows[position[group]] = (name, owner[self.index[inn]])
            if not active and delivered:
                rhs[position[group]] += delivered.get(name, 0.0)

        def level(vector, group):
            return vector[position[group]] if group in position else fixed[group]

        def residual(vector):
            result = matrix @ vector - rhs
            if active:
                for row, (name, inn_group) in ota_rows.items():
                    ota = self.otas[name]
                    result[row] = level(vector, inn_group) - ota.input_at(vector[row])
            return result

        start = np.linalg.lstsq(matrix, rhs, rcond=None)[0] if len(free) else np.zeros(0)
        if active and ota_rows:
            for row in ota_rows:
                start[row] = VCM
            # judged by the residual: fsolve also stops short of xtol with
            # "not making good progress" when its residual is already zero
            solution, info, status, message = fsolve(residual, start, full_output=True, xtol=1e-13)
            if np.max(np.abs(residual(solution))) > 1e-9:
                raise ModelError(f"phase did not solve: {message}")
        else:
            solution = np.linalg.solve(matrix, rhs) if len(free) else start

        voltages = np.array([level(solution, owner[node]) for node in range(self.size)])
        return voltages, owner, position, fixed

    # incremental loop of one OTA about a solved state
    def loop(self, phase, sources, voltages, name, out):
        """beta and the load seen at the output of OTA name, the other OTAs
        holding their outputs, every floating group keeping its charge."""
        step = 1e-3
        others = {o: voltages[self.index[o]] for n, _, o in phase.otas if n != name}
        base_sources = dict(sources)
        base_sources.update(others)
        base_sources[out] = voltages[self.index[out]]
        moved_sources = dict(base_sources)
        moved_sources[out] += step
        quiet = Phase(phase.closed, [], [])
        zero = {}
        before, owner, _, _ = self.solve(quiet, base_sources, voltages, zero, active=False)
        after, _, _, _ = self.solve(quiet, moved_sources, voltages, zero, active=False)
        inn = [i for n, i, _ in phase.otas if n == name][0]
        beta = abs(after[self.index[inn]] - before[self.index[inn]]) / step
        out_group = owner[self.index[out]]
        members = [node for node in range(self.size) if owner[node] == out_group]
        charge_before = self.plate_charges(before)[members].sum()
        charge_after = self.plate_charges(after)[members].sum()
        load = (charge_after - charge_before) / step
        return beta, load


# ------------------------------------------------------------------------------
# One phase with settling
# ------------------------------------------------------------------------------

def run_phase(network, phase, sources, previous, injected, record=None):
    """Ideal end of the phase, then each OTA's delivered charge scaled by the
    part of its step that settles in phase.time_s."""
    final, owner, position, fixed = network.solve(phase, sources, previous, injected)
    if not phase.otas or phase.time_s <= 0:
        return final
    start, _, _, _ = network.solve(phase, sources, previous, injected, active=False)
    delivered = {}
    for name, inn, out in phase.otas:
        ota = network.otas[name]
        node = network.index[out]
        group = owner[node]
        members = [n for n in range(network.size) if owner[n] == group]
        charge_final = network.plate_charges(final)[members].sum()
        charge_start = network.plate_charges(start)[members].sum()
        beta, load = network.loop(phase, sources, final, name, out)
        level = final[node]
        gm, tail = ota.gm(level), ota.tail(level)
        tau = load / (beta * gm)
        linear = tail / (gm * beta)
        step = final[node] - start[node]
        output_tau = phase.output_tau_s.get(name, 0.0)
        left = settled_fraction(step, linear, tail / load, tau, phase.time_s,
                                phase.input_tau_s.get(name, 0.0), output_tau)
        delivered[name] = (1.0 - left) * (charge_final - charge_start)
        if record is not None:
            record.setdefault(name, []).append({"tau_s": tau, "beta": beta, "load_f": load,
                                                "step_v": step, "unsettled": left,
                                                "output_tau_s": output_tau})
    settled, _, _, _ = network.solve(phase, sources, previous, injected,
                                     active=False, delivered=delivered)
    return settled


# ------------------------------------------------------------------------------
# The macro
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    """Everything that the model takes from block simulations and netlists."""
    ota: Ota
    switches: SwitchCharge
    unit_f: float
    fb_est_f: dict            # section -> Cf_e
    prescale_f: float
    load_f: float
    gate_f: float             # OTA input, gate to source and body
    gate_drain_f: float       # OTA input, gate to drain
    parasitic_f: dict = field(default_factory=dict)   # node -> C to ground
    coupling_f: list = field(default_factory=list)    # (node, node, C)
    switch_ohm: float = 0.0   # tg on-resistance at VCM
    hold_switch_ohm: float = 0.0   # the delay's output switch at VCM
    period_s: float = 100e-9
    phase_start_s: float = 2.5e-9   # phase rise after its CLK edge
    read_before_s: float = 0.5e-9


SECTIONS = ("h0", "h1")
BRANCHES = ("p", "q")


def macro_capacitors(p):
    caps = []
    for s in SECTIONS:
        unit = p.unit_f
        caps += [(f"{s}.eet", f"{s}.ee", unit), (f"{s}.eot", f"{s}.eo", unit),
                 (f"{s}.oet", f"{s}.oe", unit), (f"{s}.oot", f"{s}.oo", unit),
                 (f"{s}.fet", f"{s}.fe", p.fb_est_f[s]),
                 (f"{s}.x", f"{s}.fo", 2 * unit),
                 (f"{s}.sum", f"{s}.x", unit),
                 (f"{s}.load", "vcm", p.load_f),
                 (f"{s}.sum", GROUND, p.gate_f - p.gate_drain_f),
                 (f"{s}.sum", f"{s}.amp", p.gate_drain_f)]
    for b in BRANCHES:
        caps += [(f"{b}.re", f"{b}.le", p.unit_f), (f"{b}.ro", f"{b}.lo", p.unit_f),
                 (f"{b}.n", f"{b}.x", p.unit_f), (f"{b}.rp", f"{b}.lp", p.prescale_f),
                 (f"{b}.n", GROUND, p.gate_f - p.gate_drain_f),
                 (f"{b}.n", f"{b}.out", p.gate_drain_f)]
    for node, c in p.parasitic_f.items():
        caps.append((node, GROUND, c))
    caps += list(p.coupling_f)
    # every node carries some capacitance, so no group is empty
    nodes = {n for a, b, _ in caps for n in (a, b)} | {"vin", "vcm", "vd"}
    caps += [(node, GROUND, 1e-16) for node in sorted(nodes)]
    return caps


def section_phase(s, name):
    """Closed switches and openings of a section in one phase."""
    x, amp, out = f"{s}.x", f"{s}.amp", f"{s}.out"
    h0 = s == "h0"
    if name == "1A":
        closed = [(f"{s}.eo", "vcm"), (f"{s}.eot", x), (f"{s}.oot", x), (f"{s}.fo", amp),
                  (amp, out), (out, f"{s}.load"), (f"{s}.oo", "vcm" if h0 else "vd")]
        return closed, []
    if name == "2A":
        return [(amp, f"{s}.sum"), (x, "vcm"), (f"{s}.fo", amp)], []
    if name == "1B":
        closed = [(f"{s}.ee", "vin"), (f"{s}.eo", "vin"), (f"{s}.eet", "vcm"), (f"{s}.eot", "vcm"),
                  (f"{s}.oet", "vcm"), (f"{s}.oot", "vcm"), (f"{s}.fet", "vcm"), (f"{s}.fe", "vcm"),
                  (amp, f"{s}.sum"), (x, "vcm"), (f"{s}.fo", amp)]
        closed += [(f"{s}.oe", "vd"), (f"{s}.oo", "vd")] if h0 else [(f"{s}.oe", "vcm"), (f"{s}.oo", "vcm")]
        openings = [(f"{s}.eet", "plate_pair"), (f"{s}.eot", "plate_pair"),
                    (f"{s}.oet", "plate_pair"), (f"{s}.oot", "plate_pair"),
                    (f"{s}.fet", "bare"), (f"{s}.sum", "reset_wide")]
        return closed, openings
    if name == "2B":
        closed = [(f"{s}.eet", f"{s}.sum"), (f"{s}.oet", f"{s}.sum"), (f"{s}.fet", f"{s}.sum"),
                  (x, "vcm"), (f"{s}.ee", "vcm"), (f"{s}.fe", amp), (f"{s}.fo", "vcm"),
                  (f"{s}.oe", "vcm" if h0 else "vd")]
        openings = [(f"{s}.sum", "sum_pair")] * 3 + [(x, "plate_pair")]
        return closed, openings
    raise ModelError(f"unknown phase {name}")


def branch_state(b, state):
    """Closed switches, OTA activity and openings of a delay branch."""
    n, x, out = f"{b}.n", f"{b}.x", f"{b}.out"
    if state == "track":
        closed = [(f"{b}.le", "vin"), (f"{b}.lo", "vin"), (f"{b}.lp", "vin"),
                  (f"{b}.re", "vcm"), (f"{b}.ro", "vcm"), (f"{b}.rp", "vcm"), (out, n), (x, "vcm")]
        openings = [(f"{b}.re", "delay_pair"), (f"{b}.ro", "delay_pair"), (f"{b}.rp", "small"),
                    (n, "bare")]
        return closed, True, openings
    if state == "estimate":
        closed = [(f"{b}.re", n), (f"{b}.rp", n), (x, "vcm"), (f"{b}.le", out), (f"{b}.lp", "vcm")]
        return closed, True, [(n, "sum_pair"), (n, "small"), (x, "delay_pair")]
    if state == "hold":
        return [(f"{b}.ro", x), (f"{b}.lo", out), (out, "vd")], True, []
    if state == "idle":
        return [], False, []
    if state == "reset":
        return [(out, n), (x, "vcm")], True, []
    raise ModelError(f"unknown branch state {state}")


BRANCH_STATES = {          # (serving this frame, serving the last one)
    "1A": ("track", "hold"),
    "2A": ("estimate", "hold"),
    "1B": ("hold", "idle"),
    "2B": ("hold", "reset"),
}


# phases in which each OTA takes a sampled plate's charge through two switches
TRANSFERS = {"1A", "2B"}
BRANCH_TRANSFERS = {"estimate", "hold"}


def sampling_tau(p):
    """Elmore RC from the delay's output through its output switch, VD and
    H0's odd input switches onto H0's two odd plates in 1B."""
    plates = [p.unit_f + p.parasitic_f.get(f"h0.{node}", 0.0) for node in ("oe", "oo")]
    return (p.hold_switch_ohm * (p.parasitic_f.get("vd", 0.0) + sum(plates))
            + p.switch_ohm * max(plates))


def pin_tau(p, section):
    """Elmore RC from the section's OTA output through its output switch,
    the pin and the next stage's switch onto its plate in 1A."""
    load = p.load_f + p.parasitic_f.get(f"{section}.load", 0.0)
    return p.switch_ohm * (p.parasitic_f.get(f"{section}.out", 0.0) + 2.0 * load)


def macro_phase(name, frame, time_s, plate_tau_s=0.0, sampling_tau_s=0.0, pin_tau_s=None):
    """plate_tau_s: a unit plate's RC through its two switches, a pole ahead
    of the OTA loop wherever charge is transferred. sampling_tau_s: the RC
    after the holding delay's output in 1B, where H0 samples VD. pin_tau_s:
    section -> the RC after its OTA output in 1A, where the pin is read."""
    closed, openings, otas, input_tau, output_tau = [], [], [], {}, {}
    for s in SECTIONS:
        c, o = section_phase(s, name)
        closed += c
        openings += o
        otas.append((s, f"{s}.sum", f"{s}.amp"))
        if name in TRANSFERS:
            input_tau[s] = plate_tau_s
        if name == "1A" and pin_tau_s:
            output_tau[s] = pin_tau_s.get(s, 0.0)
    serving = BRANCHES[frame % 2]
    last = BRANCHES[(frame + 1) % 2]
    for branch, state in zip((serving, last), BRANCH_STATES[name]):
        c, active, o = branch_state(branch, state)
        closed += c
        openings += o
        if active:
            otas.append((branch, f"{branch}.n", f"{branch}.out"))
            if state in BRANCH_TRANSFERS:
                input_tau[branch] = plate_tau_s
            if name == "1B" and state == "hold":
                output_tau[branch] = sampling_tau_s
    return Phase(closed, otas, openings, time_s, input_tau, output_tau)


def simulate(p, pairs, record=None):
    """Runs the macro over frames of (even, odd) inputs relative to VCM.

    Returns, for each frame, its two samples and the two outputs read at the
    end of the next frame's 1A, both relative to VCM."""
    otas = {name: p.ota for name in SECTIONS + BRANCHES}
    network = Network(macro_capacitors(p), otas)
    for a, b, _ in p.coupling_f:
        for node in (a, b):
            if node not in network.index:
                raise ModelError(f"coupling names an unknown node {node}")
    time_s = 0.5 * p.period_s - p.phase_start_s - p.read_before_s
    if time_s <= 0.0:
        raise ModelError("the phase starts after its read edge")
    pins = {s: pin_tau(p, s) for s in SECTIONS}
    voltages = np.full(network.size, VCM)
    voltages[network.index[GROUND]] = 0.0
    injected = {}
    outputs = []
    for frame, (even, odd) in enumerate(pairs):
        # The odd sample is tracked in the A period and the even one in the B
        # period. VIN moves to the next sample during phase 2, where no switch
        # reaches it, so only the plates coupled to VIN see the new level.
        next_odd = pairs[frame + 1][1] if frame + 1 < len(pairs) else odd
        for name, level in (("1A", odd), ("2A", even), ("1B", even), ("2B", next_odd)):
            phase = macro_phase(name, frame, time_s, 2 * p.switch_ohm * p.unit_f,
                                sampling_tau(p), pins)
            sources = {GROUND: 0.0, "vcm": VCM, "vin": VCM + level}
            voltages = run_phase(network, phase, sources, voltages, injected, record)
            if name == "1A":
                outputs.append({s: voltages[network.index[f"{s}.out"]] - VCM for s in SECTIONS})
            injected = {}
            for node, kind in phase.openings:
                injected[node] = injected.get(node, 0.0) + p.switches.charge(
                    kind, voltages[network.index[node]])
    # frame f's result is read in the 1A of frame f + 1
    return [(pairs[f][0], pairs[f][1], outputs[f + 1]) for f in range(len(pairs) - 1)]
