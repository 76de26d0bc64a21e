import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    model_path: str
    # the kit's own cells use devices that the own cells, and so the structure estimate, do not
    own_cells: bool = True


@dataclass(frozen=True)
class KitLibrary:
    name: str
    lef: str
    liberty: dict


@dataclass(frozen=True)
class Kit:
    name: str
    model_file: str
    model_binding: str
    power: tuple
    ground: tuple
    nwell: str
    pwell: str
    devices: dict
    minimum_width: float
    minimum_length: float
    corners: dict
    # diffusion beyond the gate in µm, for a diffusion of one device and for each device of a shared one
    end_diffusion: float
    shared_diffusion: float
    # the model library's .option scale, which the bin edges of its cards do not carry
    scale: float = 1.0
    kit_library: KitLibrary | None = None

    @property
    def own_devices(self):
        return {name: device for name, device in self.devices.items() if device.own_cells}

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"unknown corner '{name}' for kit {self.name}; known corners: {', '.join(self.corners)}")
        return self.corners[name]

    def library_line(self, corner):
        return f'.lib "{self.resolve(self.model_file)}" {corner.process}'

    def model_lines(self, corner):
        path = self.resolve(self.model_file)
        return "\n".join(section_lines(path, corner.process))

    def resolve(self, path):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        resolved = Path(path.replace("$PDK_ROOT", root))
        if not resolved.is_file():
            raise KitError(f"kit file not found: {resolved}")
        return resolved

    def supplies(self, corner):
        levels = {name: corner.voltage for name in self.power}
        levels.update({name: 0.0 for name in self.ground})
        return levels

    @property
    def power_rail(self):
        return self.power[0]

    @property
    def ground_rail(self):
        return self.ground[0]

    @property
    def port_supplies(self):
        return sorted(self.power + self.ground)


def section_lines(path, section):
    where = f"{path}, section {section}"
    lines = None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if lines is None:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                lines = []
            continue
        if keyword == ".endl":
            return lines
        if keyword == ".lib":
            raise KitError(f"{where}: line {number} holds a further .lib, which is not written out")
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise KitError(f"{where}: line {number} is not a plain .include")
            included = path.parent / words[1].strip("'\"")
            if not included.is_file():
                raise KitError(f"{where}: line {number} includes {included}, which does not exist")
            lines.append(f'.include "{included}"')
            continue
        lines.append(raw.strip())
    if lines is None:
        raise KitError(f"{where}: the file has no such section")
    raise KitError(f"{where}: the section has no .endl")


SKY130 = Kit(
    name="sky130",
    model_file="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
    model_binding="$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",
    power=("VPWR", "VPB"),
    ground=("VGND", "VNB"),
    nwell="VPB",
    pwell="VNB",
    devices={
        "sky130_fd_pr__nfet_01v8": Device("sky130_fd_pr__nfet_01v8", "nmos", "m.{instance}.msky130_fd_pr__nfet_01v8"),
        "sky130_fd_pr__pfet_01v8": Device("sky130_fd_pr__pfet_01v8", "pmos", "m.{instance}.msky130_fd_pr__pfet_01v8"),
        "sky130_fd_pr__pfet_01v8_hvt": Device("sky130_fd_pr__pfet_01v8_hvt", "pmos",
                                              "m.{instance}.msky130_fd_pr__pfet_01v8_hvt", own_cells=False),
    },
    minimum_width=0.42,
    minimum_length=0.15,
    end_diffusion=0.26,
    shared_diffusion=0.135,
    corners={
        "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    },
    scale=1e-6,
    kit_library=KitLibrary(
        name="sky130_fd_sc_hd",
        lef="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        liberty={
            "tt_025C_1v80": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        },
    ),
)

KITS = {SKY130.name: SKY130}


def get_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KITS))}")
    return KITS[name]
