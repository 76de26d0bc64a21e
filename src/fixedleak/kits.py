import os
import re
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
    # the model's own gate current, as the sum of these terms of the instance: BSIM4 splits it five ways, while
    # PSP's igs and igd already hold its channel parts igcs and igcd, and ige is their sum with igb
    gate_terms: tuple = ("igs", "igd", "igb", "igcs", "igcd")
    # the same current by the terminal it leaves at: terms tied to a terminal, and terms named for the model's own
    # source and drain, which are the drain and source terminals while the device conducts in reverse (BSIM4's
    # channel parts, and the whole of PSP's igs and igd)
    terminal_gate_terms: tuple = (("d", ("igd",)), ("s", ("igs",)), ("b", ("igb",)))
    role_gate_terms: tuple = (("d", ("igcd",)), ("s", ("igcs",)))
    # the bulk currents that the model reports apart from its junctions: gate-induced drain and source leakage, and
    # impact ionisation (BSIM4 isub, PSP iavl)
    gidl_terms: tuple = ("igidl", "igisl")
    impact_terms: tuple = ("isub",)
    # the diode currents of drain and source, which the split takes as what is left of the bulk current and which
    # are saved only to be set beside it
    junction_terms: tuple = ("ibd", "ibs")

    @property
    def bulk_terms(self):
        return self.gidl_terms + self.impact_terms + self.junction_terms

    # ngspice writes no raw file when a saved name that the model lacks sorts before its first valid one, and writes
    # zero for one that sorts after it, so each model lists only the names that it has
    @property
    def saved_terms(self):
        terms = list(self.gate_terms)
        for _, names in self.terminal_gate_terms + self.role_gate_terms:
            terms += [name for name in names if name not in terms]
        return tuple(terms) + self.bulk_terms


@dataclass(frozen=True)
class KitLibrary:
    name: str
    lef: str
    liberty: dict
    # the cells that CI characterises at every corner but the first
    sample: tuple = ()


@dataclass(frozen=True)
class FitGrid:
    widths: tuple
    lengths: tuple
    # simulated beside the grid, and its distance from the fitted line is the error of W·L weighting
    outside: tuple

    @property
    def sizes(self):
        return [(width, length) for width in self.widths for length in self.lengths]


@dataclass(frozen=True)
class Kit:
    name: str
    model_file: str
    model_binding: str
    power: tuple
    ground: tuple
    nwell: str | None
    pwell: str | None
    devices: dict
    minimum_width: float
    minimum_length: float
    corners: dict
    # diffusion beyond the gate in µm, for a diffusion of one device and for each device of a shared one; a kit
    # without a shared value gives every diffusion the rule of one device, as its own cell netlists do
    end_diffusion: float
    shared_diffusion: float | None
    # the placement site and row height in µm
    site_width: float
    row_height: float
    # a width that the sizing searches is a multiple of this, in µm
    width_grid: float
    # abstol of the state decks, in A
    state_abstol: float
    # the single-device sizes in µm that k_p and I_unit are fitted on
    fit_grid: FitGrid
    # the model library's .option scale, which the bin edges of its cards do not carry
    scale: float = 1.0
    # micrometres in one length unit of a netlist: sky130's library scales its numbers to µm, IHP's are in metres
    netlist_micrometres: float = 1.0
    kit_library: KitLibrary | None = None
    environment: tuple = ()
    init_file: str | None = None
    # the cell whose every grid point is simulated again at the finest step, as the second source of the step rule
    step_cell: str = "fl_o21ai_parfoot"
    # the model variants that the study runs, the kit's models as shipped first
    variants: tuple = ("shipped",)
    # bsim4 for binned BSIM4 cards in the binding file, psp103 for PSP cards that its subcircuits include
    model_family: str = "bsim4"
    # abstol of the single-device deck
    device_abstol: float = 1e-17
    # the own cells that CI characterises at every corner but the first, with a buffer, without which ABC cannot map
    sample: tuple = ("fl_inv", "fl_buf", "fl_nand2_atop", "fl_nor3_sized")

    @property
    def pmos_bulk(self):
        return self.nwell or self.power_rail

    @property
    def nmos_bulk(self):
        return self.pwell or self.ground_rail

    @property
    def own_devices(self):
        return {name: device for name, device in self.devices.items() if device.own_cells}

    @property
    def first_corner(self):
        return next(iter(self.corners.values()))

    def is_first(self, corner):
        return corner.name == self.first_corner.name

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

    def run_files(self):
        if self.init_file is None:
            return []
        init = self.resolve(self.init_file)
        variables = dict(os.environ, **dict(self.environment))
        for number, line in enumerate(init.read_text().splitlines(), start=1):
            words = line.split()
            if len(words) == 2 and words[0].lower() == "osdi":
                path = Path(re.sub(r"\$(\w+)", lambda match: variables.get(match.group(1), match.group(0)),
                                   words[1].strip("'\"")))
                if not path.is_file():
                    raise KitError(f"{init}:{number}: OSDI file not found: {path}")
        return [(init, ".spiceinit")]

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
    site_width=0.46,
    row_height=2.72,
    width_grid=0.01,
    state_abstol=1e-17,
    fit_grid=FitGrid(widths=(0.42, 0.84, 1.68), lengths=(0.15, 0.30), outside=(1.00, 0.20)),
    corners={
        "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
        "tt_100C_1v80": Corner("tt_100C_1v80", "tt", 100.0, 1.80),
        "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
        "tt_125C_1v80": Corner("tt_125C_1v80", "tt", 125.0, 1.80),
    },
    scale=1e-6,
    kit_library=KitLibrary(
        name="sky130_fd_sc_hd",
        lef="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        liberty={
            "tt_025C_1v80": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
            "tt_100C_1v80": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib",
            "ss_100C_1v60": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
        },
        sample=("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"),
    ),
    # the shipped cards have no gate tunnelling, so the study also runs them with it switched on
    variants=("shipped", "tunnelling"),
)

IHP_SG13G2 = Kit(
    name="ihp-sg13g2",
    model_file="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    model_binding="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    power=("VDD",),
    ground=("VSS",),
    nwell=None,
    pwell=None,
    devices={
        "sg13_lv_nmos": Device("sg13_lv_nmos", "nmos", "n.{instance}.nsg13_lv_nmos", gate_terms=("ige",),
                               terminal_gate_terms=(("b", ("igb",)),),
                               role_gate_terms=(("d", ("igd",)), ("s", ("igs",))), impact_terms=("iavl",),
                               junction_terms=("ijd", "ijs")),
        "sg13_lv_pmos": Device("sg13_lv_pmos", "pmos", "n.{instance}.nsg13_lv_pmos", gate_terms=("ige",),
                               terminal_gate_terms=(("b", ("igb",)),),
                               role_gate_terms=(("d", ("igd",)), ("s", ("igs",))), impact_terms=("iavl",),
                               junction_terms=("ijd", "ijs")),
    },
    minimum_width=0.15,
    minimum_length=0.13,
    end_diffusion=0.34,
    shared_diffusion=None,
    site_width=0.48,
    row_height=3.78,
    # the kit's manufacturing grid: its widths are a third of sky130's, and 0.01 µm is 7% of the minimum
    width_grid=0.005,
    # Newton cycles on the gate current of a wide PMOS whose gate is at 1.2 V, between iterates more than 1e-17 A
    # apart (a probe at commit 92ac0c8 saw 4.2e-17 A at W 0.46 µm and 5.55e-17 A at W 1.045 µm)
    state_abstol=1e-16,
    fit_grid=FitGrid(widths=(0.15, 0.30, 0.60), lengths=(0.13, 0.26), outside=(1.20, 0.13)),
    netlist_micrometres=1e6,
    corners={
        "tt_025C_1v20": Corner("tt_025C_1v20", "mos_tt", 25.0, 1.20),
    },
    kit_library=KitLibrary(
        name="sg13g2_stdcell",
        lef="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        liberty={
            "tt_025C_1v20": "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        },
        sample=("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1"),
    ),
    # the kit's .spiceinit loads the PSP OSDI files through $PDK_ROOT/$PDK, and the machine's PDK names sky130A
    environment=(("PDK", "ihp-sg13g2"),),
    init_file="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    step_cell="fl_nand2_atop",
    model_family="psp103",
    # Newton cycles on the gate current of the off PMOS of W 1.2 by L 0.13 µm at 1e-17 and 1e-16, and settles at
    # 3e-16 and 1e-15, where every NMOS gives the currents that it gives at 1e-17 (a probe at commit 92ac0c8)
    device_abstol=1e-15,
)

KITS = {SKY130.name: SKY130, IHP_SG13G2.name: IHP_SG13G2}


def get_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KITS))}")
    return KITS[name]
