"""Bias headroom of the loop bench (design review R2): the least VDS - VDSAT over the current
sources and cascodes of kalvo_bias, kalvo_amp and kalvo_buf, at case 1's operating point.

benches/loop.sp calls it twice from its .control, in the run folder, after the AC analysis:
  python3 headroom.py probe TOP SCRIPT VALUES  writes SCRIPT, an ngspice script that prints each
                                               selected device's vds, vdsat and id into VALUES
  python3 headroom.py report TOP VALUES        prints headroom_mv and the device that sets it
TOP is the deck's instance of the IP (x1). The devices are found in run.sp and the files it
includes from the run folder (cells.spice), so schematic and extracted leaves read alike.
Anything missing or unreadable prints "headroom error: ..." and no figure, so the row fails.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# The selection, one rule a block: a current source or cascode is a MOS device whose gate is on
# one of the block's bias nets (names as the layout labels them; case does not matter). Every net
# listed must be the gate of some device, so that a renamed net fails instead of dropping devices.
# Switches (gate on EN, ENB or a rail) and the signal devices are left out by the rule itself;
# diodes (gate on drain), devices on a start-up net, devices on a net that the block holds below
# saturation by design ("triode"), and devices that carry less than MIN_ID are left out and
# reported.
RULES = {
    # Beta multiplier outputs MN2, MP2; cascode-line sources MP3 (on vbpw, design review R2),
    # MN8 (vbpw's current) and MN4 (vbpc). MN7 (gate vbnc, drain xr) sits below saturation by
    # design: the low-voltage cascode bias's level shift, as the folding sinks' VDSAT.
    "kalvo_bias": {"gates": {"vbp", "vbn", "vbpc", "vbpw", "vbnc"}, "startup": {"su", "suu"}, "triode": {"xr"}},
    # Tail MT and loads MP1/MP2 (vbp), cascodes MPC (vbpc) and MC (vbnc), folding sinks MB
    # (left), follower sink MS (vbn).
    "kalvo_amp": {"gates": {"vbp", "vbpc", "vbnc", "vbn", "left"}, "startup": set()},
    # Tail MTN and sink MSK (vbnf), MPV (vbpf), PMOS loads MPA/MPB (na), cascodes MPCA/MPCB
    # (vbpcf) and MNCA/MNCB (vcn); the bias lines as filtered inside the buffer (design review, R1).
    "kalvo_buf": {"gates": {"vbnf", "vbpf", "na", "vbpcf", "vcn"}, "startup": set()},
}
MIN_ID = 1e-9  # A; below it a device carries no current (the buffer off) and is not judged.
PARAMS = ("vds", "vdsat", "id")


def net(name: str) -> str:
    """A net as the rules name it: lower case, without the piece suffix of an RC extraction
    (NET__3 is a piece of NET)."""
    return re.sub(r"__.*$", "", name.lower())


class HeadroomError(Exception):
    """The check cannot run: no figure is printed."""


@dataclass
class Device:
    path: str  # ngspice instance path of the kit's wrapper, e.g. x1.xana.xamp.x3
    block: str  # the subcircuit that holds it
    name: str  # its instance name there, as written
    nets: tuple[str, str, str, str]  # d g s b as written
    model: str
    params: dict[str, str]

    @property
    def inner(self) -> str:
        """The BSIM4 instance inside the kit's subcircuit wrapper."""
        return f"m.{self.path}.m{self.model.lower()}"

    @property
    def kind(self) -> str:
        return "PMOS" if "pfet" in self.model.lower() else "NMOS"


def read_lines(path: Path, seen: set[Path] | None = None) -> list[str]:
    """The cards of a netlist with continuations joined; .include files in the same folder
    (cells.spice) follow in place, the kit's model files do not."""
    seen = set() if seen is None else seen
    if not path.is_file():
        raise HeadroomError(f"no netlist {path}")
    seen.add(path.resolve())
    cards: list[str] = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if cards:
                cards[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            inc = path.parent / words[1].strip("'\"")
            if inc.parent.resolve() == path.parent.resolve() and inc.resolve() not in seen:
                cards.extend(read_lines(inc, seen))
            continue
        cards.append(line)
    return cards


def parse_netlist(run_sp: Path) -> tuple[dict[str, list[list[str]]], list[list[str]]]:
    """Subcircuits (name -> instance cards split in words) and the top level's cards."""
    subckts: dict[str, list[list[str]]] = {}
    top: list[list[str]] = []
    body: list[list[str]] | None = None
    for card in read_lines(run_sp):
        words = card.split()
        key = words[0].lower()
        if key == ".subckt":
            body = subckts.setdefault(words[1].lower(), [])
        elif key == ".ends":
            body = None
        elif key == ".control":
            break
        elif key[0] == "x":
            (top if body is None else body).append(words)
    return subckts, top


def split_instance(words: list[str]) -> tuple[str, list[str], str, dict[str, str]]:
    """An X card: name, nodes, subcircuit, parameters."""
    pos = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, _, v = w.partition("=")
            params[k.lower()] = v
    if not pos:
        raise HeadroomError(f"unreadable instance: {' '.join(words)}")
    return words[0], pos[:-1], pos[-1], params


def find_devices(run_sp: Path, top: str) -> list[Device]:
    """Every kit MOS device under the deck's instance TOP that sits in a block of RULES."""
    subckts, top_cards = parse_netlist(run_sp)
    found: list[Device] = []

    def walk(path: str, subckt: str, depth: int) -> None:
        if depth > 20:
            raise HeadroomError(f"hierarchy too deep at {path}")
        for words in subckts[subckt]:
            name, nodes, sub, params = split_instance(words)
            here = f"{path}.{name.lower()}"
            model = sub.lower()
            if model in subckts:
                walk(here, model, depth + 1)
            elif subckt in RULES and model.startswith("sky130_fd_pr__") and "fet" in model:
                if len(nodes) != 4:
                    raise HeadroomError(f"{subckt} {name}: not four nodes")
                found.append(Device(here, subckt, name, tuple(nodes), sub, params))

    for words in top_cards:
        name, _, sub, _ = split_instance(words)
        if name.lower() == top.lower():
            if sub.lower() not in subckts:
                raise HeadroomError(f"{top}'s subcircuit {sub} is not in the netlist")
            walk(name.lower(), sub.lower(), 0)
            break
    else:
        raise HeadroomError(f"no instance {top} in {run_sp}")
    return found


def select(devices: list[Device]) -> tuple[list[Device], list[str]]:
    """The devices that the rules judge, and the left-out notes (diodes, start-up)."""
    chosen: list[Device] = []
    left_out: list[str] = []
    for block, rule in RULES.items():
        mine = [d for d in devices if d.block == block]
        if not mine:
            raise HeadroomError(f"no device of {block} under the bench's instance")
        gates = {net(d.nets[1]) for d in mine}
        missing = sorted(rule["gates"] - gates)
        if missing:
            raise HeadroomError(f"{block}: no device has its gate on {', '.join(missing)}")
        for d in mine:
            dn, gn, sn, _ = (net(n) for n in d.nets)
            if gn not in rule["gates"]:
                continue
            if gn in (dn, sn):
                left_out.append(f"{block} {d.name} (diode)")
            elif {dn, sn} & rule["startup"]:
                left_out.append(f"{block} {d.name} (start-up)")
            elif {dn, sn} & rule.get("triode", set()):
                left_out.append(f"{block} {d.name} (below saturation by design)")
            else:
                chosen.append(d)
    return chosen, left_out


def write_probe(devices: list[Device], script: Path, values: Path) -> None:
    """An ngspice script (sourced from the deck) that prints the op values into VALUES."""
    lines = ["*ng_script", f"echo headroom probe > {values.name}"]
    for d in devices:
        vecs = " ".join(f"@{d.inner}[{p}]" for p in PARAMS)
        lines.append(f"print {vecs} >> {values.name}")
    script.write_text("\n".join(lines) + "\n")


VALUE = re.compile(r"^\s*@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")


def read_values(values: Path) -> dict[tuple[str, str], float]:
    """The printed op values: (inner instance, parameter) -> value."""
    if not values.is_file():
        raise HeadroomError(f"no op values in {values.name}")
    out: dict[tuple[str, str], float] = {}
    for line in values.read_text().splitlines():
        m = VALUE.match(line)
        if not m:
            continue
        try:
            v = float(m.group(3))
        except ValueError:
            raise HeadroomError(f"unreadable value: {line.strip()}") from None
        if not math.isfinite(v):
            raise HeadroomError(f"value not finite: {line.strip()}")
        out[(m.group(1).lower(), m.group(2).lower())] = v
    return out


@dataclass
class Headroom:
    device: Device
    vds: float  # |VDS|, V
    vdsat: float  # |VDSAT|, V
    id: float  # |ID|, A

    @property
    def margin_mv(self) -> float:
        return 1e3 * (self.vds - self.vdsat)


def headrooms(devices: list[Device], values: dict) -> tuple[list[Headroom], list[Headroom]]:
    """Judged devices and those without current. This ngspice's BSIM4 gives vds signed by the
    device type (positive in forward operation for NMOS and PMOS, negative where the netlist
    names drain and source the other way round) and vdsat positive; magnitudes serve both."""
    judged: list[Headroom] = []
    idle: list[Headroom] = []
    for d in devices:
        got = []
        for p in PARAMS:
            key = (d.inner.lower(), p)
            if key not in values:
                raise HeadroomError(f"no {p} for {d.block} {d.name} ({d.inner})")
            got.append(values[key])
        vds, vdsat, i_d = got
        h = Headroom(d, abs(vds), abs(vdsat), abs(i_d))
        if vds < 0:  # the netlist's source is the working drain
            n = d.nets
            h.device = Device(d.path, d.block, d.name, (n[2], n[1], n[0], n[3]), d.model, d.params)
        (judged if h.id >= MIN_ID else idle).append(h)
    if not judged:
        raise HeadroomError("no device carries current")
    for block in RULES:
        if not any(h.device.block == block for h in judged):
            raise HeadroomError(f"no device of {block} carries current")
    return judged, idle


def describe(h: Headroom) -> str:
    d = h.device
    size = f"W {d.params.get('w', '?')} L {d.params.get('l', '?')}"
    if d.params.get("nf", "1") not in ("1", "1.0"):
        size += f" nf {d.params['nf']}"
    return (f"{d.block} {d.name} {d.kind}, d {d.nets[0]} g {d.nets[1]} s {d.nets[2]}, {size}, "
            f"VDS {h.vds:.3f} V, VDSAT {h.vdsat:.3f} V, ID {1e6 * h.id:.3g} uA ({d.path})")


def report(run_sp: Path, top: str, values: Path) -> list[str]:
    """The bench's lines: the figure, the device that sets it, the ones left out."""
    chosen, left_out = select(find_devices(run_sp, top))
    judged, idle = headrooms(chosen, read_values(values))
    least = min(judged, key=lambda h: h.margin_mv)
    out = [f"headroom_mv = {least.margin_mv:.1f}",
           f"headroom device: {describe(least)}, least of {len(judged)}"]
    for block in RULES:
        mine = [h for h in judged if h.device.block == block]
        low = min(mine, key=lambda h: h.margin_mv)
        out.append(f"headroom of {block}: {low.margin_mv:.1f} mV at {low.device.name}"
                   f" ({len(mine)} devices)")
    if idle:
        out.append("headroom left out, no current: "
                   + ", ".join(f"{h.device.block} {h.device.name}" for h in idle))
    if left_out:
        out.append("headroom left out: " + ", ".join(left_out))
    return out


def main(argv: list[str]) -> int:
    try:
        if len(argv) == 4 and argv[0] == "probe":
            Path(argv[2]).write_text("*ng_script\n")  # sourced even when the selection fails
            chosen, _ = select(find_devices(Path("run.sp"), argv[1]))
            write_probe(chosen, Path(argv[2]), Path(argv[3]))
            return 0
        if len(argv) == 3 and argv[0] == "report":
            print("\n".join(report(Path("run.sp"), argv[1], Path(argv[2]))))
            return 0
        raise HeadroomError("usage: headroom.py probe TOP SCRIPT VALUES | report TOP VALUES")
    except HeadroomError as err:
        print(f"headroom error: {err}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
