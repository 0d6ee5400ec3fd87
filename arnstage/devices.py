import math
import re

from .measure import MeasureError

# Groups of the OTA core, told apart by the net on the gate, so that the schematic and the
# extracted netlist (one device a finger, numbered by Magic) fall into the same groups.
CORE_GATES = {
    "inp": "pair", "inn": "pair",
    "vbp": "sources",
    "pcascp": "pcascodes", "pcascn": "pcascodes",
    "ncascp": "ncascodes", "ncascn": "ncascodes",
    "cmc": "sinks",
}
RAILS = {"vdd", "vss"}


def subcircuits(text):
    """Instance lines of each subcircuit: {subckt: {instance: [nets and model]}}, lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    circuits, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = circuits.setdefault(fields[1], {})
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0][0] in "xm":
            current[fields[0]] = [field for field in fields[1:] if "=" not in field]
    return circuits


def core_groups(text):
    """Group of every transistor of ota_core by instance name; dummies are left out."""
    circuits = subcircuits(text)
    if "ota_core" not in circuits:
        raise MeasureError("the netlist has no ota_core")
    groups = {}
    for instance, fields in circuits["ota_core"].items():
        if len(fields) < 5 or "fet" not in fields[4]:
            continue
        drain, gate, source = fields[0], fields[1], fields[2]
        if gate in RAILS:
            continue
        if gate == "vbn":
            groups[instance] = "tail" if "tail" in (drain, source) else "sinks"
        elif gate in CORE_GATES:
            groups[instance] = CORE_GATES[gate]
        else:
            raise MeasureError(f"ota_core device {instance} has its gate on {gate}, which no group takes")
    missing = sorted((set(CORE_GATES.values()) | {"tail"}) - set(groups.values()))
    if missing:
        raise MeasureError(f"ota_core has no device of the groups {', '.join(missing)}")
    return groups


def device_group(name, core):
    """Group of a device from its ngspice name (m.xstage.xota.xcore.x12.msky130...)."""
    parts = name.lower().split(".")
    if "xcore" in parts:
        instance = parts[parts.index("xcore") + 1]
        return core.get(instance, "dummies")
    if any(part.startswith(("xnboost", "xpboost")) for part in parts):
        return "boosters"
    if any(part in ("xmdac", "xcmfb", "xnext") for part in parts):
        return "switches"
    if "xbias" in parts:
        return "bias"
    return "other"


def shown_margins(text):
    """(name, |vds| - |vdsat|) for every device of an ngspice 'show m : vds vdsat' table."""
    margins, names = [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names, vds = fields[1:], None
        elif fields[0] in ("vds", "vdsat"):
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise MeasureError(f"unreadable line in the device table: {line.strip()}") from None
            if names is None or (fields[0] == "vdsat" and vds is None):
                raise MeasureError(f"{fields[0]} out of its place in the device table: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"a value that is not finite in the device table: {line.strip()}")
            if len(values) != len(names):
                raise MeasureError(f"{len(values)} values for {len(names)} devices: {line.strip()}")
            if fields[0] == "vds":
                vds = values
            else:
                margins += [(name, abs(d) - abs(s)) for name, d, s in zip(names, vds, values)]
                names = None
    if names is not None:
        raise MeasureError("the device table ends inside a block")
    if not margins:
        raise MeasureError("the device table holds no vds and vdsat")
    return margins


def least_core_margins(text, core):
    """Least margin of each core group. The table cuts names at 20 characters, so a name stands for
    every core instance that it begins, and those must all be of one group."""
    least = {}
    for name, margin in shown_margins(text):
        if not name.startswith("m.xota.xcore."):
            continue
        rest = name[len("m.xota.xcore."):]
        stem = rest.split(".")[0]
        if "." in rest:
            matches = {core[stem]} if stem in core else set()
        else:
            matches = {group for instance, group in core.items() if instance.startswith(stem)}
        if not matches:
            continue
        if len(matches) > 1:
            raise MeasureError(f"{name} may be any of the groups {', '.join(sorted(matches))}")
        group = matches.pop()
        least[group] = min(margin, least.get(group, margin))
    missing = sorted(set(core.values()) - set(least))
    if missing:
        raise MeasureError(f"no margin for the groups {', '.join(missing)}")
    return least
