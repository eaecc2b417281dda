# Square-law fit and first cut

import dataclasses
import math
import pathlib
import tomllib

# The thesis's PMOS columns are headed by gate voltages to ground with the source at the 3.3 V supply.
# Only as source-gate voltages of 1.3 V and 1.5 V do their currents fit the published threshold.
THESIS_SUPPLY_V = 3.3

MEASUREMENT_KEYS = ("device", "width_um", "length_um", "gate_voltages_v", "drain_voltages_v", "currents_ua",
                    "published")
PUBLISHED_KEYS = ("lambda", "k", "vth")


class SquareLawError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Fit:
    vth: float
    lam: float
    kn: float
    aspect: float

    def ids(self, vgs, vds):
        overdrive = max(vgs - self.vth, 0.0)
        return 0.5 * self.kn * self.aspect * overdrive ** 2 * (1 + self.lam * vds)

    def gm(self, vgs, vds):
        overdrive = max(vgs - self.vth, 0.0)
        return self.kn * self.aspect * overdrive * (1 + self.lam * vds)

    def gds(self, vgs, vds):
        overdrive = max(vgs - self.vth, 0.0)
        return 0.5 * self.kn * self.aspect * overdrive ** 2 * self.lam


def solve(currents, width, length):
    # Fit Vth, lambda and Kn to four drain currents keyed by (VGS, VDS), voltages as magnitudes
    if not (isinstance(width, (int, float)) and isinstance(length, (int, float))) or width <= 0 or length <= 0:
        raise SquareLawError(f"W and L must be positive, not {width!r} and {length!r}")
    gates = sorted({vgs for vgs, _ in currents})
    drains = sorted({vds for _, vds in currents})
    if len(gates) != 2:
        raise SquareLawError(f"need two different gate voltages, found {len(gates)}: {gates}")
    if len(drains) != 2:
        raise SquareLawError(f"need two different drain voltages, found {len(drains)}: {drains}")
    for vgs in gates:
        for vds in drains:
            if (vgs, vds) not in currents:
                raise SquareLawError(f"no drain current at VGS {vgs:g} V, VDS {vds:g} V")
            current = currents[(vgs, vds)]
            if not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
                raise SquareLawError(f"drain current {current!r} at VGS {vgs:g} V, VDS {vds:g} V "
                                     f"is not a positive number")
    low_gate, high_gate = gates
    low_drain, high_drain = drains

    # Lambda from the two drain voltages at the lower gate voltage
    near = currents[(low_gate, low_drain)]
    far = currents[(low_gate, high_drain)]
    denominator = near * high_drain - far * low_drain
    if denominator <= 0:
        raise SquareLawError(f"the currents at VGS {low_gate:g} V give no finite lambda")
    lam = (far - near) / denominator

    # Threshold from the square-root ratio at the lower drain voltage
    upper = currents[(high_gate, low_drain)]
    if upper <= near:
        raise SquareLawError(f"the drain current falls from {near:g} A to {upper:g} A as VGS rises "
                             f"from {low_gate:g} V to {high_gate:g} V at VDS {low_drain:g} V")
    ratio = math.sqrt(upper / near)
    vth = (ratio * low_gate - high_gate) / (ratio - 1)

    # Kn from the lowest point
    aspect = width / length
    kn = 2 * near / (aspect * (low_gate - vth) ** 2 * (1 + lam * low_drain))
    return Fit(vth=vth, lam=lam, kn=kn, aspect=aspect)


@dataclasses.dataclass(frozen=True)
class Measurements:
    device: str
    width_um: float
    length_um: float
    currents: dict
    published: dict


def read_measurements(path):
    # Read a threshold measurement table into currents in A keyed by (|VGS|, |VDS|)
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SquareLawError(f"{path}: no such measurement file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SquareLawError(f"{path}: not valid TOML ({error})") from None
    missing = [key for key in MEASUREMENT_KEYS if key not in data]
    if missing:
        raise SquareLawError(f"{path}: missing key {missing[0]}")
    device = data["device"]
    if device not in ("nmos", "pmos"):
        raise SquareLawError(f"{path}: device must be nmos or pmos, not {device!r}")
    published = data["published"]
    if not isinstance(published, dict) or sorted(published) != sorted(PUBLISHED_KEYS):
        raise SquareLawError(f"{path}: [published] must hold exactly {', '.join(PUBLISHED_KEYS)}")

    # Check the shape before reading any number
    gates, drains, rows = data["gate_voltages_v"], data["drain_voltages_v"], data["currents_ua"]
    if not (isinstance(gates, list) and isinstance(drains, list) and isinstance(rows, list)) or len(gates) != 2 \
            or len(drains) != 2 or len(rows) != 2 or any(not isinstance(row, list) or len(row) != 2 for row in rows):
        raise SquareLawError(f"{path}: expected two gate voltages, two drain voltages and two rows of two currents")
    numbers = [*gates, *drains, *rows[0], *rows[1], data["width_um"], data["length_um"], *published.values()]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers):
        raise SquareLawError(f"{path}: every voltage, current, size and published figure must be a number")

    # Turn PMOS gate voltages to ground into source-gate voltages
    if device == "pmos":
        gates = [THESIS_SUPPLY_V - gate for gate in gates]
    currents = {}
    for drain, row in zip(drains, rows):
        for gate, current in zip(gates, row):
            currents[(round(gate, 6), float(drain))] = current * 1e-6
    return Measurements(device=device, width_um=float(data["width_um"]), length_um=float(data["length_um"]),
                        currents=currents, published={key: float(value) for key, value in published.items()})


def first_cut_aspect(fit, gm, ids, vds):
    # W/L that gives gm at ids in saturation, from gm^2 = 2 Kn (W/L) Id (1 + lambda VDS)
    if gm <= 0 or ids <= 0:
        raise SquareLawError(f"gm {gm!r} S and Id {ids!r} A must be positive")
    return gm ** 2 / (2 * fit.kn * ids * (1 + fit.lam * vds))
