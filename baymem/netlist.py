"""SPICE netlist writer"""

import dataclasses
import re
from pathlib import Path

from baymem.devices import Mim, Mos, Npn

TERMINALS = {Mos: ("d", "g", "s", "b"), Mim: ("top", "bottom"), Npn: ("c", "b", "e", "bn")}
NAME = re.compile(r"[a-z][a-z0-9_]*")
MULTIPLIERS = ("m", "mult", "multiplier")


class NetlistError(ValueError):
    """A circuit that the writer refuses to write."""


def _check_name(kind, name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise NetlistError(f"{kind} name {name!r} must be lower-case letters, digits and _, starting with a letter")


def _micrometres(value):
    return f"{round(value, 6):g}u"


@dataclasses.dataclass(frozen=True)
class Element:
    """A sized device with a name and the net on each of its terminals."""

    name: str
    device: object
    nets: tuple

    @property
    def net(self):
        return dict(self.nets)

    def line(self):
        device, net = self.device, self.net
        nodes = " ".join(net[terminal] for terminal in TERMINALS[type(device)])
        if isinstance(device, Mos):
            return f"X{self.name} {nodes} {device.model} w={_micrometres(device.w)} l={_micrometres(device.l)} ng={device.fingers}"
        if isinstance(device, Npn):
            return (f"X{self.name} {nodes} {device.model} le={_micrometres(device.emitter_length)} "
                    f"we={_micrometres(device.emitter_width)}")
        return f"X{self.name} {nodes} cap_cmim w={_micrometres(device.w)} l={_micrometres(device.l)}"


def element(name, device, **nets):
    """Check a device and its terminals, and return it as an Element."""

    # Refuse anything that is not sized
    _check_name("device", name)
    if type(device) not in TERMINALS:
        raise NetlistError(f"device {name}: {type(device).__name__} is not a sized device; use baymem.devices.Mos, Mim or Npn")

    # Refuse multipliers, which layout and LVS would read as parallel copies
    if given := [key for key in nets if key.lower() in MULTIPLIERS]:
        raise NetlistError(f"device {name}: multiplier {given[0]}= is not written; add each copy as a device of its own")

    # Match terminals one to one
    wanted = TERMINALS[type(device)]
    if unknown := [key for key in nets if key not in wanted]:
        raise NetlistError(f"device {name}: unknown terminal {unknown[0]!r}; a {type(device).__name__} has {', '.join(wanted)}")
    if missing := [key for key in wanted if not nets.get(key)]:
        raise NetlistError(f"device {name}: terminal {missing[0]} is not connected")
    for key in wanted:
        _check_name(f"net on {name}.{key}", nets[key])
    return Element(name, device, tuple((key, nets[key]) for key in wanted))


@dataclasses.dataclass(frozen=True)
class Instance:
    """A subcircuit instance of another Circuit, its ports mapped to nets."""

    name: str
    circuit: "Circuit"
    nets: tuple

    def line(self):
        net = dict(self.nets)
        return f"X{self.name} {' '.join(net[port] for port in self.circuit.ports)} {self.circuit.name}"


class Circuit:
    """A subcircuit of sized kit devices and instances of other circuits."""

    def __init__(self, name, ports):
        _check_name("circuit", name)
        for port in ports:
            _check_name(f"port of {name}", port)
        if len(set(ports)) != len(ports):
            raise NetlistError(f"circuit {name} lists a port twice")
        self.name = name
        self.ports = tuple(ports)
        self.members = []

    @classmethod
    def of(cls, name, ports, elements):
        """A circuit of the given elements, in order."""
        made = cls(name, ports)
        for item in elements:
            made.add(item)
        return made

    def _take_name(self, name):
        if any(member.name == name for member in self.members):
            raise NetlistError(f"circuit {self.name} already has a device or instance named {name}")

    def add(self, name_or_element, device=None, **nets):
        """Add a device, as an Element or as name, device and terminal nets."""
        if isinstance(name_or_element, Element):
            if device is not None or nets:
                raise NetlistError("an Element is added alone, with no device or nets beside it")
            added = element(name_or_element.name, name_or_element.device, **name_or_element.net)
        else:
            added = element(name_or_element, device, **nets)
        self._take_name(added.name)
        self.members.append(added)
        return added

    def instance(self, name, circuit, **nets):
        """Add an instance of another Circuit, each of its ports on a net."""
        _check_name("instance", name)
        if not isinstance(circuit, Circuit):
            raise NetlistError(f"instance {name}: {type(circuit).__name__} is not a Circuit")
        if circuit is self or any(below is self for below in circuit.subcircuits()):
            raise NetlistError(f"instance {name}: {circuit.name} would contain {self.name}, which contains it")
        if given := [key for key in nets if key.lower() in MULTIPLIERS]:
            raise NetlistError(f"instance {name}: multiplier {given[0]}= is not written; add each copy as an instance of its own")
        if unknown := [key for key in nets if key not in circuit.ports]:
            raise NetlistError(f"instance {name}: {circuit.name} has no port {unknown[0]!r}")
        if missing := [port for port in circuit.ports if not nets.get(port)]:
            raise NetlistError(f"instance {name}: port {missing[0]} of {circuit.name} is not connected")
        for port in circuit.ports:
            _check_name(f"net on {name}.{port}", nets[port])
        self._take_name(name)
        added = Instance(name, circuit, tuple((port, nets[port]) for port in circuit.ports))
        self.members.append(added)
        return added

    def nets(self):
        """Every net that a member touches."""
        return {net for member in self.members for _, net in member.nets}

    def subcircuits(self):
        """The circuits below this one, deepest first, each once."""
        found = []
        for member in self.members:
            if isinstance(member, Instance):
                for circuit in (*member.circuit.subcircuits(), member.circuit):
                    if all(circuit is not other for other in found):
                        if any(circuit.name == other.name for other in found):
                            raise NetlistError(f"two different circuits are named {circuit.name}")
                        found.append(circuit)
        return found

    def text(self):
        """The .subckt of this circuit alone."""

        # Refuse ports that nothing touches
        if not self.members:
            raise NetlistError(f"circuit {self.name} has no devices")
        if idle := [port for port in self.ports if port not in self.nets()]:
            raise NetlistError(f"circuit {self.name}: port {idle[0]} is touched by no device")

        # Write the devices in the order they were added
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [member.line() for member in self.members]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, path, generator):
        """Write this circuit and those below it to path, under a line naming the generator."""
        parts = [circuit.text() for circuit in (*self.subcircuits(), self)]
        text = f"* Generated by {generator}; do not edit\n" + "\n".join(parts)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path


def subckt_ports(netlist, cell):
    """Port names of a cell in the order of its .subckt line."""
    path = Path(netlist)
    if not path.is_file():
        raise FileNotFoundError(f"{cell}: netlist {path} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            # Take continuation lines too
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            names = [word for word in words[2:] if "=" not in word]
            if not names:
                raise ValueError(f"{cell}: the .subckt line of {path} lists no port")
            return names
    raise ValueError(f"{cell}: {path} has no .subckt {cell}")
