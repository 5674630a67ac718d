from dataclasses import dataclass, field

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = 0.13

    @property
    def body(self):
        return "VSS" if self.model == NMOS else "VDD"


@dataclass(frozen=True)
class Column:
    """One poly line: an NMOS device below a PMOS device, either may be absent."""
    nmos: str | None
    pmos: str | None


@dataclass(frozen=True)
class Cell:
    name: str
    outputs: tuple = ()
    inputs: tuple = ()
    function: dict = field(default_factory=dict)
    devices: tuple = ()
    columns: tuple = ()

    @property
    def pins(self):
        return self.outputs + self.inputs + ("VDD", "VSS")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name}: no device {name}")

    def direction(self, pin):
        if pin in self.outputs:
            return "OUTPUT"
        if pin in self.inputs:
            return "INPUT"
        return "INOUT"

    def use(self, pin):
        return {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")


# CELL DESCRIPTIONS

# Widths come from schematic-level sweeps against sg13g2_inv_1 at tt and ss, and
# stay provisional until the inv_1 bench runs on the extracted cell.
INV_1 = Cell(
    name="peral_inv_1",
    outputs=("Y",),
    inputs=("A",),
    function={"Y": "!A"},
    devices=(
        Device("MN0", NMOS, "Y", "A", "VSS", width=0.56),
        Device("MP0", PMOS, "Y", "A", "VDD", width=0.94),
    ),
    columns=(Column("MN0", "MP0"),),
)

TAP = Cell(name="peral_tap")

CELLS = {cell.name: cell for cell in (INV_1, TAP)}
