# npn13G2 stress record

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import checks, spice
from . import deck as builder
from ..netlist import NetlistError, logical_lines, split_params, value

# SG13G2 Process Specification, Bipolar Parameters, npn13g2
BVCEO = 1.4
BVCBO = 3.8
BVEBO = 1.0
ICMAX_PER_NX = 3.5e-3
# Model validity of the kit's npn13G2 card, flagged only
IC_VALID_PER_NX = 3.0e-3

# Shunt definition of the architecture
OVERDRIVE = 0.3
ON_CURRENT_PER_NX = 1e-6
ON_VCE = 1.0

# Threshold reference: constant current at a small drain voltage
THRESHOLD_CURRENT = 1e-7
THRESHOLD_VDS = 0.1
BODY_BIASES = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.6, 4.0)
DEFAULT_LENGTHS = (0.45e-6,)

# Sweep steps (V)
# meas interpolates between points. The time-step study gives the move of
# every turn-on and threshold from steps of 0.5 mV and 1 mV.
VBE_STEP = 0.005
VGS_STEP = 0.01

# Chain search bounds
CHAIN_DEVICES = 6
CHAIN_COUNT = 1000

NPN_MODELS = {"npn13g2"}
MOS_KINDS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GROUNDS = {"0", "gnd"}
NODE = re.compile(r"^[A-Za-z_][\w]*$")


class StressError(RuntimeError):
    """A stress record cannot be made: netlist, reference or waveform trouble."""


@dataclass(frozen=True)
class Npn:
    index: int
    name: str
    collector: str
    base: str
    emitter: str
    nx: int


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    length: float


@dataclass
class Instrumented:
    cell: str
    text: str
    ports: list
    npns: list
    mos: list
    chains: dict = field(default_factory=dict)


@dataclass
class Reference:
    corner: str
    vdd: float
    temp: float
    von: dict
    thresholds: dict

    def threshold(self, kind, length, body_bias):
        """Threshold magnitude at a source-body reverse bias, linear between table points."""
        key = f"{kind}:{length:.4g}"
        if key not in self.thresholds:
            raise StressError(f"no {kind}mos threshold for L = {length * 1e6:.3g} um in the reference")
        biases, values = zip(*self.thresholds[key])
        return np.interp(body_bias, biases, values)

    def to_json(self):
        return {"corner": self.corner, "vdd": self.vdd, "temp": self.temp,
                "von": self.von, "thresholds": self.thresholds}


# Read the cell netlist
def cell_lines(text, cell):
    """Logical lines of one .subckt, and the index range of its body."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise StressError(str(error)) from error
    start = end = None
    for index, (_, line) in enumerate(lines):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
        elif head == ".ends" and start is not None and end is None:
            end = index
    if start is None or end is None:
        raise StressError(f"no complete .subckt {cell} in the netlist")
    return lines, start, end


def parse_device(words, where):
    """An npn13G2 or a MOS line, or None for any other element."""
    head = words[0].lower()
    if head.startswith("vstress_"):
        raise StressError(f"{where}: the netlist is instrumented already")
    if head[0] not in "xmq":
        return None
    try:
        positional, params = split_params(words[1:], where)
    except NetlistError as error:
        raise StressError(str(error)) from error
    model = positional[-1].lower() if positional else ""
    if model in NPN_MODELS:
        if len(positional) not in (4, 5):
            raise StressError(f"{where}: an npn13G2 needs collector, base, emitter and a model")
        try:
            nx = int(value(params.get("nx", "1"), where))
        except NetlistError as error:
            raise StressError(str(error)) from error
        return ("npn", positional[:3], nx)
    if model in MOS_KINDS:
        if len(positional) != 5:
            raise StressError(f"{where}: a MOS needs drain, gate, source, body and a model")
        if "l" not in params:
            raise StressError(f"{where}: MOS without l=")
        try:
            length = value(params["l"], where)
        except NetlistError as error:
            raise StressError(str(error)) from error
        return ("mos", positional[:4], model, length)
    raise StressError(f"{where}: unknown device model '{positional[-1] if positional else ''}'")


def instrument(text, cell, required=True):
    """The netlist with private collector, base and emitter nodes on every npn13G2 of one cell.

    A cell without an npn13G2 fails, unless required is false: it then comes
    back as it is, with no probes and an empty list of npn13G2.
    """
    lines, start, end = cell_lines(text, cell)
    ports, _ = split_params(lines[start][1].split()[2:], "subckt")
    body = [f"* {cell}: stress probes added by nodal_slice.simulate.stress",
            " ".join(lines[start][1].split()[:2] + ports)]
    npns, mos = [], []
    for number, line in lines[start + 1:end]:
        where = f"netlist line {number}"
        words = line.split()
        if words[0].startswith("."):
            raise StressError(f"{where}: '{words[0]}' inside .subckt {cell}")
        device = parse_device(words, where)
        if device is None:
            body.append(line)
        elif device[0] == "npn":
            index = len(npns) + 1
            collector, base, emitter = device[1]
            npns.append(Npn(index, words[0], collector, base, emitter, device[2]))
            body += [f"vstress_c{index} {collector} stress_c{index} 0",
                     f"vstress_b{index} {base} stress_b{index} 0",
                     f"vstress_e{index} stress_e{index} {emitter} 0",
                     " ".join([words[0], f"stress_c{index}", f"stress_b{index}", f"stress_e{index}"] + words[4:])]
        else:
            drain, gate, source, bodynet = device[1]
            kind = MOS_KINDS[device[2]]
            mos.append(Mos(words[0], kind, device[2], drain, gate, source, bodynet, device[3]))
            body.append(line)
    if not npns:
        if required:
            raise StressError(f".subckt {cell} has no npn13G2")
        return Instrumented(cell, text, ports, [], mos)
    body.append(f".ends {cell}")
    before = [line for _, line in lines[:start]]
    after = [line for _, line in lines[end + 1:]]
    inst = Instrumented(cell, "\n".join(before + body + after) + "\n", ports, npns, mos)
    inst.chains = {(npn.base, npn.emitter): chains(mos, npn.base, npn.emitter) for npn in npns}
    return inst


# Find base-emitter chains
def channel_edges(mos):
    """MOS channels as graph edges, parallel fingers merged."""
    edges = {}
    for device in mos:
        if device.drain == device.source:
            continue
        ends = tuple(sorted((device.drain, device.source)))
        key = (device.kind, device.gate, device.body, f"{device.length:.4g}", ends)
        edges.setdefault(key, device)
    return list(edges.values())


def chains(mos, base, emitter):
    """Every simple chain of channels from base to emitter, directly or through other nets."""
    edges = channel_edges(mos)
    found = []

    def walk(net, path, seen):
        if len(found) > CHAIN_COUNT:
            raise StressError(f"more than {CHAIN_COUNT} chains from {base} to {emitter}")
        for device in edges:
            if device in path:
                continue
            if net == device.drain:
                other = device.source
            elif net == device.source:
                other = device.drain
            else:
                continue
            if other == emitter:
                found.append(path + [device])
            elif other not in seen and other != base and len(path) + 1 < CHAIN_DEVICES:
                walk(other, path + [device], seen | {other})

    walk(base, [], {base})
    return found


# Reference deck
def reference_deck(corner, lengths=DEFAULT_LENGTHS, nx_values=(1, 2)):
    """V_on of npn13G2 and MOS thresholds against body bias, as DC sweeps."""
    circuit = []
    for nx in nx_values:
        circuit += [f"vcon{nx} con{nx} 0 {ON_VCE}", f"xqon{nx} con{nx} bon 0 0 npn13G2 Nx={nx}"]
    circuit.append("vbon bon 0 0.7")
    for count, length in enumerate(lengths):
        for step, bias in enumerate(BODY_BIASES):
            tag = f"{count}_{step}"
            circuit += [
                f"vsn{tag} sn{tag} 0 {bias}",
                f"vdn{tag} dn{tag} sn{tag} {THRESHOLD_VDS}",
                f"egn{tag} gn{tag} sn{tag} vgs 0 1",
                f"xmn{tag} dn{tag} gn{tag} sn{tag} 0 sg13_hv_nmos w=1u l={length * 1e6:.4g}u",
                f"vsp{tag} sp{tag} 0 {-bias}",
                f"vdp{tag} sp{tag} dp{tag} {THRESHOLD_VDS}",
                f"egp{tag} sp{tag} gp{tag} vgs 0 1",
                f"xmp{tag} dp{tag} gp{tag} sp{tag} 0 sg13_hv_pmos w=1u l={length * 1e6:.4g}u",
            ]
    circuit.append("vgs vgs 0 0")
    control = [f"dc vbon 0.3 1.1 {VBE_STEP:g}"]
    for nx in nx_values:
        control.append(f"meas dc von_{nx} find v(bon) when i(vcon{nx})={-ON_CURRENT_PER_NX * nx:g}")
    control.append(f"dc vgs 0 3 {VGS_STEP:g}")
    for count, length in enumerate(lengths):
        current = THRESHOLD_CURRENT * 1e-6 / length
        for step, _ in enumerate(BODY_BIASES):
            tag = f"{count}_{step}"
            control.append(f"meas dc vtn_{tag} find v(vgs) when i(vdn{tag})={-current:g}")
            control.append(f"meas dc vtp_{tag} find v(vgs) when i(vdp{tag})={-current:g}")

    # Only the kit libraries of these devices
    return builder.Deck("stress reference: npn13G2 turn-on and MOS thresholds", corner, "reference",
                        netlist="\n".join(circuit), circuit=circuit, control=control)


def reference(corner, folder, inst=None):
    """Turn-on voltage and thresholds at one corner, supply and temperature."""
    lengths = sorted({device.length for device in inst.mos}) if inst and inst.mos else list(DEFAULT_LENGTHS)
    nx_values = sorted({1, 2} | ({npn.nx for npn in inst.npns} if inst else set()))
    folder = Path(folder) / "stress_reference"
    try:
        found = spice.figures(reference_deck(corner, lengths, nx_values).run(folder))
    except spice.SpiceError as error:
        raise StressError(f"stress reference at {corner.tag}: {error}") from error
    try:
        von = {str(nx): found[f"von_{nx}"] for nx in nx_values}
        thresholds = {}
        for count, length in enumerate(lengths):
            for kind in ("n", "p"):
                thresholds[f"{kind}:{length:.4g}"] = [
                    [bias, found[f"vt{kind}_{count}_{step}"]] for step, bias in enumerate(BODY_BIASES)]
    except KeyError as error:
        raise StressError(f"stress reference at {corner.tag}: figure {error} missing") from error
    ref = Reference(corner.name, corner.vdd, corner.temp, von, thresholds)
    (folder / "reference.json").write_text(json.dumps(ref.to_json(), indent=1) + "\n")
    return ref


# Probe the deck
def instances(deck_text, inst):
    """Every instance of the cell in a deck: name, then port to node."""
    found = {}
    joined = re.sub(r"\n\s*\+", " ", deck_text)
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1].lower() == inst.cell.lower():
            nodes = positional[:-1]
            if len(nodes) != len(inst.ports):
                raise StressError(f"{words[0]}: {len(nodes)} nodes for {len(inst.ports)} ports of {inst.cell}")
            found[words[0].lower()] = dict(zip(inst.ports, (node.lower() for node in nodes)))
    if not found:
        raise StressError(f"the deck has no instance of {inst.cell}")
    return found


def net_vector(instance, ports, net):
    """ngspice vector of a cell net seen from the top level, or None for ground."""
    node = ports[net] if net in ports else f"{instance}.{net.lower()}"
    if node in GROUNDS:
        return None
    if not all(NODE.match(part) for part in node.split(".")):
        raise StressError(f"net {net} of {instance} has a name ngspice vectors cannot hold")
    return f"v({node})"


def probes(inst, where):
    """Every vector the record needs, once each."""
    wanted = []
    for instance, ports in where.items():
        for npn in inst.npns:
            wanted += [f"v({instance}.stress_c{npn.index})", f"v({instance}.stress_b{npn.index})",
                       f"v({instance}.stress_e{npn.index})", f"i(v.{instance}.vstress_c{npn.index})",
                       f"i(v.{instance}.vstress_b{npn.index})"]
            for net in (npn.collector, npn.base, npn.emitter):
                vector = net_vector(instance, ports, net)
                if vector:
                    wanted.append(vector)
        for chain_list in inst.chains.values():
            for chain in chain_list:
                for device in chain:
                    for net in (device.drain, device.gate, device.source, device.body):
                        vector = net_vector(instance, ports, net)
                        if vector:
                            wanted.append(vector)
    return list(dict.fromkeys(wanted))


def control(inst, where, path="stress.data"):
    """.control lines that write the probe waveforms after the last tran."""
    return "\n".join(["set wr_singlescale", "set wr_vecnames",
                      f"wrdata {path} " + " ".join(probes(inst, where))]) + "\n"


# Read the waveforms
def read_waveforms(path, wanted):
    """Columns of a wrdata file by vector name; missing, short or garbled files fail."""
    try:
        return spice.read_wrdata(path, wanted)
    except spice.SpiceError as error:
        raise StressError(f"stress {error}") from error


# Judge each instant
def overdrive(device, volts, ref):
    """Gate overdrive of one channel at every sample."""
    drain, gate, source, body = (volts(net) for net in (device.drain, device.gate, device.source, device.body))
    if device.kind == "n":
        low = np.minimum(drain, source)
        return gate - low - ref.threshold("n", device.length, np.maximum(low - body, 0.0))
    high = np.maximum(drain, source)
    return high - gate - ref.threshold("p", device.length, np.maximum(body - high, 0.0))


def chain_conducts(chain_list, volts, ref, samples):
    """True where at least one chain has every channel at the least overdrive."""
    conducts = np.zeros(samples, dtype=bool)
    for chain in chain_list:
        every = np.ones(samples, dtype=bool)
        for device in chain:
            every &= overdrive(device, volts, ref) >= OVERDRIVE
        conducts |= every
    return conducts


def flagged_time(time, flag):
    """Time with the flag set, each interval counted by the share of its ends that are set."""
    weight = (flag[:-1].astype(float) + flag[1:].astype(float)) / 2
    return float(np.sum(np.diff(time) * weight))


def windows(time, flag, vce, vbe, emitter, ic, ib):
    """Contiguous flagged stretches with their peaks."""
    found = []
    index = 0
    count = len(flag)
    while index < count:
        if not flag[index]:
            index += 1
            continue
        stop = index
        while stop + 1 < count and flag[stop + 1]:
            stop += 1
        part = slice(index, stop + 1)
        peak = index + int(np.argmax(vce[part]))
        span = slice(max(index - 1, 0), min(stop + 2, count))
        reversed_time = flagged_time(time[span], ib[span] < 0)
        found.append({
            "start_ns": float(time[index] * 1e9),
            "end_ns": float(time[stop] * 1e9),
            "duration_ns": flagged_time(time[span], flag[span]) * 1e9,
            "edge": "rising" if emitter[stop] >= emitter[index] else "falling",
            "vce_peak": float(vce[peak]),
            "vbe_at_peak": float(vbe[peak]),
            "ic_at_peak_ma": float(ic[peak] * 1e3),
            "ic_peak_ma": float(np.max(ic[part]) * 1e3),
            "ib_least_ma": float(np.min(ib[part]) * 1e3),
            "ib_reversed_ns": reversed_time * 1e9,
        })
        index = stop + 1
    return found


# Figures with a limit of the process specification
LIMITED = {"stress_vce_unshunted": BVCEO, "stress_vce_shunted": BVCBO,
           "stress_vbe_reverse": BVEBO, "stress_ic_nx": ICMAX_PER_NX * 1e3}


def check_leads(instance, npn, private, volts):
    """Each private lead node on its own net at every sample."""
    for lead, node, net in zip("cbe", private, (npn.collector, npn.base, npn.emitter)):
        checks.check_lead(f"{instance} {npn.name}: lead {lead}", node, volts(net), net, StressError)


@dataclass
class Record:
    devices: list

    def misses(self):
        """Figures past their limit: name, value, limit."""
        found = self.figures()
        return [(name, found[name], limit) for name, limit in LIMITED.items() if found[name] > limit]

    def figures(self):
        """Worst of every device and instance of the run."""
        if not self.devices:
            raise StressError("the record holds no device")
        worst = max(self.devices, key=lambda item: item["vce_unshunted"])
        flagged = [window for item in self.devices for window in item["windows"]]
        return {
            "stress_vce_unshunted": max(item["vce_unshunted"] for item in self.devices),
            "stress_vce_shunted": max(item["vce_shunted"] for item in self.devices),
            "stress_vbe_reverse": max(item["vbe_reverse"] for item in self.devices),
            "stress_ic": max(item["ic_peak_ma"] for item in self.devices),
            "stress_ic_nx": max(item["ic_peak_ma"] / item["nx"] for item in self.devices),
            "stress_t_over_bvceo": max(item["t_over_bvceo_ns"] for item in self.devices),
            "stress_ib_at_peak": worst["ib_at_vce_unshunted_peak_ma"],
            "stress_ib_least": min((window["ib_least_ma"] for window in flagged), default=0.0),
            "stress_windows": float(max(len(item["windows"]) for item in self.devices)),
        }

    def write(self, path):
        text = {"limits": {"bvceo": BVCEO, "bvcbo": BVCBO, "bvebo": BVEBO,
                           "icmax_per_nx_ma": ICMAX_PER_NX * 1e3, "ic_valid_per_nx_ma": IC_VALID_PER_NX * 1e3},
                "figures": self.figures(), "devices": self.devices}
        Path(path).write_text(json.dumps(text, indent=1) + "\n")


def evaluate(path, inst, where, ref):
    """The stress record of one run from its waveforms."""
    columns = read_waveforms(path, probes(inst, where))
    time = columns["time"]
    samples = len(time)
    devices = []
    for instance, ports in where.items():
        def volts(net, instance=instance, ports=ports):
            vector = net_vector(instance, ports, net)
            return np.zeros(samples) if vector is None else columns[vector]

        for npn in inst.npns:
            collector = columns[f"v({instance}.stress_c{npn.index})"]
            base = columns[f"v({instance}.stress_b{npn.index})"]
            emitter = columns[f"v({instance}.stress_e{npn.index})"]
            ic = columns[f"i(v.{instance}.vstress_c{npn.index})"]
            ib = columns[f"i(v.{instance}.vstress_b{npn.index})"]
            check_leads(instance, npn, (collector, base, emitter), volts)
            vbe, vce = base - emitter, collector - emitter
            von = ref.von.get(str(npn.nx))
            if von is None:
                raise StressError(f"no turn-on voltage for Nx = {npn.nx} in the reference")
            shunted = (vbe < von) & chain_conducts(inst.chains[(npn.base, npn.emitter)], volts, ref, samples)
            unshunted = ~shunted
            flag = unshunted & (vce > BVCEO)
            peak = int(np.argmax(np.where(unshunted, vce, -np.inf))) if unshunted.any() else None
            devices.append({
                "instance": instance,
                "device": npn.name,
                "nx": npn.nx,
                "von": von,
                "unshunted_samples": int(unshunted.sum()),
                "vce_unshunted": float(vce[peak]) if peak is not None else 0.0,
                "vce_shunted": float(np.max(vce[shunted])) if shunted.any() else 0.0,
                "vbe_reverse": max(0.0, float(np.max(-vbe))),
                "ic_peak_ma": float(np.max(ic) * 1e3),
                "ic_over_validity": bool(np.max(ic) > IC_VALID_PER_NX * npn.nx),
                "t_over_bvceo_ns": flagged_time(time, flag) * 1e9,
                "ib_at_vce_unshunted_peak_ma": float(ib[peak] * 1e3) if peak is not None else 0.0,
                "windows": windows(time, flag, vce, vbe, emitter, ic, ib),
            })
    for item in devices:
        for key in ("vce_unshunted", "vce_shunted", "vbe_reverse", "ic_peak_ma", "t_over_bvceo_ns"):
            if not math.isfinite(item[key]):
                raise StressError(f"{item['instance']} {item['device']}: {key} is not finite")
    return Record(devices)
