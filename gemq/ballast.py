import math
import re
from dataclasses import dataclass

import numpy as np

from gemq import netlist, rf

BASE_NET = re.compile(r"b\d+\Z")


@dataclass(frozen=True)
class Ballast:
    instance: str
    base: str     # the unit's base net, b0, b1, ...
    params: str   # size as written, for a reference device of the same size


def units(library, subckt="nerf_output", feed="bias"):
    """The rppd ballasts of an array, each between the feed net and one unit's base net b<k>."""
    if subckt.lower() not in library:
        raise ValueError(f"no subcircuit {subckt}")
    feed = feed.lower()
    found = []
    for call in netlist.calls(library[subckt.lower()]):
        if call.model != "rppd" or len(call.nodes) != 3 or feed not in call.nodes[:2]:
            continue
        base = call.nodes[1] if call.nodes[0] == feed else call.nodes[0]
        if not BASE_NET.match(base):
            continue
        sizes = {param.split("=", 1)[0] for param in call.params}
        if not {"w", "l"} <= sizes:
            raise ValueError(f"ballast {call.name} gives no w and l")
        found.append(Ballast(call.name, base, " ".join(call.params)))

    if not found:
        raise ValueError(f"subcircuit {subckt} has no rppd between {feed} and a base net b<k>")
    bases = [unit.base for unit in found]
    if twice := sorted({base for base in bases if bases.count(base) > 1}):
        raise ValueError(f"more than one ballast on {', '.join(twice)}")
    return found


def resistance_ohm(volts, amps):
    """A resistor's value from the voltage across it and the known current through it."""
    volts, amps = float(np.mean(volts)), float(amps)
    if not (math.isfinite(volts) and math.isfinite(amps)):
        raise ValueError("reference voltage or current is not finite")
    if amps <= 0 or volts <= 0:
        raise ValueError(f"reference reads {volts:g} V at {amps:g} A; both must be positive")
    return volts / amps


def mean_current(t, drop, resistance, f0, periods):
    """Mean current over the last whole periods from the drop (feed side less base side) across a ballast."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise ValueError(f"ballast resistance {resistance!r} must be positive")
    return rf.mean_over_periods(t, drop, f0, periods) / resistance


def least(currents):
    """(name, value) of the smallest current."""
    if not currents:
        raise ValueError("no unit currents")
    for name, value in currents.items():
        if not math.isfinite(value):
            raise ValueError(f"current of {name} is not finite")
    name = min(currents, key=currents.get)
    return name, currents[name]
