# ---------------------------------------------------------------------------
# design.py: design file reader and input checks
# ---------------------------------------------------------------------------
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from draftsizer import DesignError
from draftsizer.kit import get_kit

MAX_UNITS_A_STAGE = 20


@dataclass(frozen=True)
class CapArray:
    unit_um: float
    units_low: int             # the MiM counts a stage that the size step may choose
    units_high: int

    def counts(self, phases):
        """The counts in range that the array can place point-symmetric."""
        return [units for units in range(self.units_low, self.units_high + 1)
                if units * phases % 2 == 0]


@dataclass(frozen=True)
class ResArray:
    width_um: float
    length_um: float
    r2_units: int
    r1_units: int              # R1a + R1b, split by the size step
    dummies: int


@dataclass(frozen=True)
class ResUnit:
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Design:
    path: str
    kit: object
    phases: int
    cap: CapArray
    res: ResArray
    strings: ResUnit               # the buffer's degeneration and nulling segments


def _number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{where}: '{key}' must be finite, not {value}")
    return value


def _count(table, key, where, least=1):
    value = _number(table, key, where)
    if value != int(value):
        raise DesignError(f"{where}: '{key}' must be a whole number, not {value}")
    if value < least:
        raise DesignError(f"{where}: '{key}' must be at least {least}, not {value}")
    return int(value)


def read_toml(path, kind):
    """A TOML file's tables, or the reason it cannot be read."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such {kind}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None


def load(path, kit_name=None):
    path = Path(path)
    data = read_toml(path, "design file")

    kit = get_kit(kit_name or data.get("kit", ""))
    phases = _count(data, "phases", path, least=3)
    if phases % 2 == 0:
        raise DesignError(f"{path}: 'phases' must be odd, not {phases} (an even ring latches)")

    for section in ("cap", "res"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{path}: section [{section}] is missing")

    where = f"{path} [cap]"
    if "units" in data["cap"]:
        raise DesignError(f"{where}: 'units' is chosen by the size step; give the range it may "
                          f"choose from as 'units_low' and 'units_high'")
    cap = CapArray(unit_um=_number(data["cap"], "unit_um", where),
                   units_low=_count(data["cap"], "units_low", where),
                   units_high=_count(data["cap"], "units_high", where))
    if cap.unit_um < kit.mim_min_um:
        raise DesignError(f"{where}: unit_um {cap.unit_um} is below the {kit.name} "
                          f"MiM minimum of {kit.mim_min_um} um")
    if cap.units_high < cap.units_low:
        raise DesignError(f"{where}: 'units_high' {cap.units_high} lies below 'units_low' "
                          f"{cap.units_low}")
    if not cap.counts(phases):
        raise DesignError(f"{where}: no count from {cap.units_low} to {cap.units_high} lets "
                          f"{phases} stages be placed point-symmetric, use an even count a stage")

    where = f"{path} [res]"
    res = ResArray(width_um=_number(data["res"], "width_um", where),
                   length_um=_number(data["res"], "length_um", where),
                   r2_units=_count(data["res"], "r2_units", where),
                   r1_units=_count(data["res"], "r1_units", where, least=4),
                   dummies=_count(data["res"], "dummies", where))
    for key in ("r1a_units", "r1b_units"):
        if key in data["res"]:
            raise DesignError(f"{where}: '{key}' is chosen by the size step; give 'r1_units', "
                              f"their sum")
    kit.xpoly(res.width_um)
    if res.length_um < kit.xpoly_min_length_um:
        raise DesignError(f"{where}: length_um {res.length_um} is below the {kit.name} "
                          f"res_xhigh_po minimum of {kit.xpoly_min_length_um} um")
    stage = res.r2_units + res.r1_units
    if stage > MAX_UNITS_A_STAGE:
        raise DesignError(f"{where}: {stage} units a stage, at most {MAX_UNITS_A_STAGE}")
    for key in ("r2_units", "r1_units"):
        if getattr(res, key) % 2:
            raise DesignError(f"{where}: '{key}' must be even, so that both ends of "
                              f"the string lie on the top row of heads")

    # the buffer's strings take the array's segment unless [buffer] names their own
    strings = ResUnit(res.width_um, res.length_um)
    if "buffer" in data:
        where = f"{path} [buffer]"
        if not isinstance(data["buffer"], dict):
            raise DesignError(f"{where}: must be a section")
        strings = ResUnit(width_um=_number(data["buffer"], "string_width_um", where),
                          length_um=_number(data["buffer"], "string_length_um", where))
        kit.xpoly(strings.width_um)
        if strings.length_um < kit.xpoly_min_length_um:
            raise DesignError(f"{where}: string_length_um {strings.length_um} is below the "
                              f"{kit.name} res_xhigh_po minimum of {kit.xpoly_min_length_um} um")

    return Design(path=str(path), kit=kit, phases=phases, cap=cap, res=res, strings=strings)


# ---------------------------------------------------------------------------
# sizing targets
# ---------------------------------------------------------------------------
VCM_LOWEST, VCM_HIGHEST = 0.3, 0.7    # vcm over vdd that any design may ask for


OTA_INNER = ("d1", "s1", "s2")
BUFFER_INNER = ("xa", "xb", "cm", "s1a", "s1b", "s2a", "s2b")


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance of the drawn cells, F, from the tool's wiring file."""
    z_f: float                 # at z beside C, the OTA's own out the next
    ota_out_f: float
    z_cap_f: float             # mso3_cap's share of z_f
    v_f: float
    w_f: float
    ota_inner: dict
    buffer_inner: dict
    choices: dict
    path: str = ""

    def z_at(self, count):
        """z wiring beside C with count MiM units a stage.

        The array's routing grows with its units, so mso3_cap's share is
        scaled from the count that the file was extracted with.
        """
        drawn = self.choices.get("cap_units")
        if not drawn:
            return self.z_f
        return self.z_f - self.z_cap_f + self.z_cap_f * count / drawn

    @property
    def z_per_unit(self):
        drawn = self.choices.get("cap_units")
        return self.z_cap_f / drawn if drawn else 0.0

    @classmethod
    def none(cls):
        """The schematics' wiring: nothing."""
        return cls(0.0, 0.0, 0.0, 0.0, 0.0, {net: 0.0 for net in OTA_INNER},
                   {net: 0.0 for net in BUFFER_INNER}, {})


def load_wiring(path):
    """The wiring file that python -m draftsizer wiring writes, every value checked."""
    path = Path(path)
    data = read_toml(path, "wiring file")

    def farad(table, key, where):
        value = _number(table, key, where)
        if value < 0:
            raise DesignError(f"{where}: '{key}' must not be negative, not {value}")
        return value * 1e-12

    def section(name, nets):
        if not isinstance(data.get(name), dict):
            raise DesignError(f"{path}: section [{name}] is missing")
        return {net: farad(data[name], f"{net}_pf", f"{path} [{name}]") for net in nets}

    if not isinstance(data.get("choices"), dict):
        raise DesignError(f"{path}: section [choices] is missing")
    count = data["choices"].get("cap_units")
    if count is not None and (isinstance(count, bool) or not isinstance(count, int) or count < 1):
        raise DesignError(f"{path} [choices]: 'cap_units' must be a whole count, not {count!r}")
    return Wiring(*(farad(data, key, str(path))
                    for key in ("z_pf", "ota_out_pf", "z_cap_pf", "v_pf", "w_pf")),
                  section("ota_inner", OTA_INNER), section("buffer_inner", BUFFER_INNER),
                  dict(data["choices"]), str(path))


@dataclass(frozen=True)
class Targets:
    frequency_hz: float
    amplitude_mvpp: float
    vcm_low: float             # vcm over vdd, the range the size step tries
    vcm_high: float
    startup_mvpp: float        # the largest start-up swing that the headroom must hold
    ref_ua: float
    wiring: Wiring

    @property
    def ota_out_f(self):
        return self.wiring.ota_out_f


def load_targets(path, wiring):
    """The design file's targets; wiring is a wiring file, or None for the schematics'."""
    path = Path(path)
    data = read_toml(path, "design file")
    wiring = Wiring.none() if wiring is None else load_wiring(wiring)
    for section in ("target", "ota"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{path}: section [{section}] is missing")
    where = f"{path} [target]"
    frequency = _number(data["target"], "frequency_mhz", where)
    amplitude = _number(data["target"], "amplitude_mvpp", where)
    vcm_low = _number(data["target"], "vcm_low", where)
    vcm_high = _number(data["target"], "vcm_high", where)
    startup = _number(data["target"], "startup_mvpp", where)
    ref_ua = _number(data["ota"], "ref_ua", f"{path} [ota]")
    if frequency <= 0:
        raise DesignError(f"{where}: 'frequency_mhz' must be positive, not {frequency}")
    if not 100 <= amplitude <= 300:
        raise DesignError(f"{where}: 'amplitude_mvpp' {amplitude} lies outside 100 to 300 mVpp")
    for key, fraction in (("vcm_low", vcm_low), ("vcm_high", vcm_high)):
        if not VCM_LOWEST <= fraction <= VCM_HIGHEST:
            raise DesignError(f"{where}: '{key}' {fraction} lies outside {VCM_LOWEST:g} to "
                              f"{VCM_HIGHEST:g}")
    if vcm_low > vcm_high:
        raise DesignError(f"{where}: 'vcm_low' {vcm_low} lies above 'vcm_high' {vcm_high}")
    if not amplitude <= startup <= 2 * amplitude:
        raise DesignError(f"{where}: 'startup_mvpp' {startup} lies outside {amplitude:g} to "
                          f"{2 * amplitude:g} mVpp, the regulated swing and twice it")
    if ref_ua <= 0:
        raise DesignError(f"{path} [ota]: 'ref_ua' must be positive, not {ref_ua}")
    return Targets(frequency * 1e6, amplitude, vcm_low, vcm_high, startup, ref_ua, wiring)


def load_sized(path, design_path):
    """The size step's record, which must come from the same design file."""
    path = Path(path)
    def refuse(constant):
        raise DesignError(f"{path}: {constant} is no finite number")

    try:
        record = json.loads(path.read_text(), parse_constant=refuse)
    except FileNotFoundError:
        raise DesignError(f"{path}: no sized design (run python -m draftsizer size)") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    if not isinstance(record, dict) or "ota" not in record or "design" not in record:
        raise DesignError(f"{path}: no 'ota' or 'design' entry")
    if Path(record["design"]) != Path(design_path):
        raise DesignError(f"{path} was sized from {record['design']}, not {design_path}")
    return record
