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
    units: int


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


def load(path, kit_name=None):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None

    kit = get_kit(kit_name or data.get("kit", ""))
    phases = _count(data, "phases", path, least=3)
    if phases % 2 == 0:
        raise DesignError(f"{path}: 'phases' must be odd, not {phases} (an even ring latches)")

    for section in ("cap", "res"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{path}: section [{section}] is missing")

    where = f"{path} [cap]"
    cap = CapArray(unit_um=_number(data["cap"], "unit_um", where),
                   units=_count(data["cap"], "units", where))
    if cap.unit_um < kit.mim_min_um:
        raise DesignError(f"{where}: unit_um {cap.unit_um} is below the {kit.name} "
                          f"MiM minimum of {kit.mim_min_um} um")
    if cap.units * phases % 2:
        raise DesignError(f"{where}: {phases} x {cap.units} units cannot be placed "
                          f"point-symmetric, use an even count a stage")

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


@dataclass(frozen=True)
class Targets:
    frequency_hz: float
    amplitude_mvpp: float
    vcm_low: float             # vcm over vdd, the range the size step tries
    vcm_high: float
    startup_mvpp: float        # the largest start-up swing that the headroom must hold
    ref_ua: float
    z_wiring_f: float
    ota_out_f: float


def load_targets(path, wiring):
    path, wiring = Path(path), Path(wiring)
    try:
        data = tomllib.loads(path.read_text())
        extra = tomllib.loads(wiring.read_text())
    except FileNotFoundError as error:
        raise DesignError(f"{error.filename}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} or {wiring}: {error}") from None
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
    z_pf = _number(extra, "z_pf", str(wiring))
    ota_out_pf = _number(extra, "ota_out_pf", str(wiring))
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
    if z_pf < 0:
        raise DesignError(f"{wiring}: 'z_pf' must not be negative, not {z_pf}")
    if ota_out_pf < 0:
        raise DesignError(f"{wiring}: 'ota_out_pf' must not be negative, not {ota_out_pf}")
    return Targets(frequency * 1e6, amplitude, vcm_low, vcm_high, startup, ref_ua, z_pf * 1e-12,
                   ota_out_pf * 1e-12)


def load_sized(path, design_path):
    """The size step's record, which must come from the same design file."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no sized design (run python -m draftsizer size)") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    if not isinstance(record, dict) or "ota" not in record or "design" not in record:
        raise DesignError(f"{path}: no 'ota' or 'design' entry")
    if Path(record["design"]) != Path(design_path):
        raise DesignError(f"{path} was sized from {record['design']}, not {design_path}")
    return record
