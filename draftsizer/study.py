# ---------------------------------------------------------------------------
# study.py: non-ideal forms against the behavioural ring
# ---------------------------------------------------------------------------
import csv
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from draftsizer import DesignError, outside, theory
from draftsizer.envelope import fit, read_columns, zero_growth
from draftsizer.spice import run, run_all

DECK = Path(__file__).resolve().parent.parent / "benches" / "ring_nonideal.sp"
PHASES = 3
BRACKET = 0.02             # R1/R2 either side of the tool's threshold
FIT_START = 5e-6           # after the fast real mode has gone
FREQUENCY_LIMIT = 2.0      # percent
THRESHOLD_LIMIT = 0.01     # in R1/R2
NO_POLE = 1e12             # buffer pole of the "ideal" buffer, Hz

BASE = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, f_buffer=NO_POLE)
COMMAND = "python -m draftsizer nonideal"


# ---------------------------------------------------------------------------
# study points
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    key: str
    title: str
    heading: str
    form: str                      # the paper's or the plan's approximate form
    points: tuple                  # (label, changes) pairs
    quoted: tuple = ()             # threshold quoted elsewhere for each point


REVIEW = dict(g_z=0.6e-6, c_z=0.9e-12)

TABLES = (
    Table("gm", "Transconductance (gm)", "gm (uS)", "equations 12 and 13",
          (("13.5", dict(gm=13.5e-6)), ("27", dict(gm=27e-6)), ("54", dict(gm=54e-6)))),
    Table("g_z", "Conductance at z (G- + Gz)", "G (uS)", "equations 30 and 31",
          (("0.3", dict(g_z=0.3e-6)), ("0.6", dict(g_z=0.6e-6)), ("1.2", dict(g_z=1.2e-6)))),
    Table("c_z", "Capacitance at z beside C (C- + Cz)", "C- + Cz (pF)", "equations 30 and 31",
          (("0.35", dict(c_z=0.35e-12)), ("0.7", dict(c_z=0.7e-12)), ("1.4", dict(c_z=1.4e-12)))),
    Table("g_v", "Resistance at v (Rv)", "Rv (MOhm)", "equations 30 and 31",
          (("10", dict(g_v=1e-7)), ("3", dict(g_v=1 / 3e6)), ("1", dict(g_v=1e-6)))),
    Table("c_v", "Capacitance at v (Cv)", "Cv (fF)", "equations 30 and 31",
          (("50", dict(c_v=50e-15)), ("200", dict(c_v=200e-15)), ("500", dict(c_v=500e-15)))),
    Table("beta_v", "Transfer error from v (beta_v)", "beta_v", "equation 18 as printed",
          (("0.98", dict(beta_v=0.98)), ("0.99", dict(beta_v=0.99)),
           ("0.995", dict(beta_v=0.995)))),
    Table("beta_z", "Transfer error from z (beta_z)", "beta_z", "equation 18 as printed",
          (("0.98", dict(beta_z=0.98)), ("0.99", dict(beta_z=0.99)),
           ("0.995", dict(beta_z=0.995)))),
    Table("f_buffer", "Buffer pole", "f_buffer (MHz)", "lag atan(k f / f_buffer)",
          (("200", dict(f_buffer=200e6)), ("100", dict(f_buffer=100e6)),
           ("50", dict(f_buffer=50e6)))),
    Table("review", "The buffer review's ring (G 0.6 uS, 7.9 pF at z)", "buffer",
          "exact root quoted in the review",
          (("ideal", dict(REVIEW)), ("200 MHz", dict(REVIEW, f_buffer=200e6)),
           ("100 MHz", dict(REVIEW, f_buffer=100e6)), ("50 MHz", dict(REVIEW, f_buffer=50e6)),
           ("100 MHz, Cv 50 fF", dict(REVIEW, f_buffer=100e6, c_v=50e-15))),
          quoted=(1.044, 1.012, 0.982, 0.932, math.nan)),
)


def paper_form(table, stage, index):
    """The approximate prediction of a table's own form, or None for frequency."""
    if table.key == "gm":
        return theory.Prediction(theory.ideal_frequency(stage.gm, stage.c, PHASES),
                                 theory.ideal_threshold(PHASES))
    if table.key in ("g_z", "c_z", "g_v", "c_v"):
        return theory.parasitic_prediction(stage, PHASES)
    if table.key in ("beta_v", "beta_z"):
        return theory.Prediction(theory.ideal_frequency(stage.gm, stage.c, PHASES),
                                 theory.printed_threshold(PHASES, stage.beta_v, stage.beta_z))
    if table.key == "f_buffer":
        return theory.lag_prediction(stage.gm, stage.c, PHASES, stage.f_buffer)
    return theory.Prediction(math.nan, table.quoted[index])


# ---------------------------------------------------------------------------
# behavioural ring
# ---------------------------------------------------------------------------
def deck_values(stage):
    return dict(gm=stage.gm, c=stage.c, r2=stage.r2, ratio=stage.r1 / stage.r2,
                gz=stage.g_z, cz=stage.c_z, gv=stage.g_v, cv=stage.c_v,
                betav=stage.beta_v, betaz=stage.beta_z, fbuf=stage.f_buffer)


def ring_growth(stage, folder):
    """Frequency and envelope growth of the behavioural ring after its kick."""
    output = run(DECK, deck_values(stage), folder, "ring_nonideal.out")
    samples = read_columns(output, 2)
    return fit(samples[:, 0], samples[:, 1], FIT_START)


@dataclass
class Row:
    table: Table
    label: str
    tool: theory.Prediction
    form: theory.Prediction
    ring: theory.Prediction = None
    rates: tuple = ()              # percent a microsecond at the two ratios
    bracketed: bool = False
    misses: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.table.key}_{self.label.replace(',', '').replace(' ', '_')}"

    @property
    def frequency_error(self):
        return 100 * (self.ring.frequency / self.tool.frequency - 1)

    @property
    def threshold_difference(self):
        return self.ring.threshold - self.tool.threshold


def judge(row):
    row.misses = []
    if not row.bracketed:
        row.misses.append("the ring's threshold lies outside the two runs")
    if outside(row.frequency_error, -FREQUENCY_LIMIT, FREQUENCY_LIMIT):
        row.misses.append(f"frequency {row.frequency_error:+.3f} % (limit {FREQUENCY_LIMIT:g} %)")
    if outside(row.threshold_difference, -THRESHOLD_LIMIT, THRESHOLD_LIMIT):
        row.misses.append(f"threshold {row.threshold_difference:+.4f} (limit {THRESHOLD_LIMIT:g})")
    return row


def worst(rows, measure):
    """The row whose measure is largest in size."""
    if not rows:
        raise DesignError("no study rows to judge")
    return max(rows, key=lambda row: abs(measure(row)))


def study(runs, workers=None):
    rows, jobs = [], []
    for table in TABLES:
        for index, (label, changes) in enumerate(table.points):
            stage = replace(BASE, **changes)
            tool = theory.predict(stage, PHASES)
            row = Row(table, label, tool, paper_form(table, stage, index))
            rows.append(row)
            for side, ratio in (("low", tool.threshold - BRACKET), ("high", tool.threshold + BRACKET)):
                jobs.append((ring_growth, (stage.with_ratio(ratio), Path(runs) / f"{row.name}_{side}")))

    growths = run_all(jobs, workers)
    for number, row in enumerate(rows):
        ratios = (row.tool.threshold - BRACKET, row.tool.threshold + BRACKET)
        pair = growths[2 * number:2 * number + 2]
        threshold, frequency, row.bracketed = zero_growth(ratios, pair)
        row.ring = theory.Prediction(frequency, threshold)
        row.rates = tuple(growth.percent_a_microsecond for growth in pair)
        judge(row)
    return rows


# ---------------------------------------------------------------------------
# reports
# ---------------------------------------------------------------------------
def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "tool_khz", "ring_khz", "form_khz", "tool_ratio", "ring_ratio",
                         "form_ratio", "rate_low_pct_us", "rate_high_pct_us", "misses"])
        for row in rows:
            writer.writerow([row.name, f"{row.tool.frequency / 1e3:.3f}",
                             f"{row.ring.frequency / 1e3:.3f}", f"{row.form.frequency / 1e3:.3f}",
                             f"{row.tool.threshold:.5f}", f"{row.ring.threshold:.5f}",
                             f"{row.form.threshold:.5f}", f"{row.rates[0]:.3f}",
                             f"{row.rates[1]:.3f}", "; ".join(row.misses)])


def _kilohertz(value):
    return "--" if math.isnan(value) else f"{value / 1e3:.2f}"


def _ratio(value):
    return "--" if math.isnan(value) else f"{value:.4f}"


def signed(value, digits):
    """Fixed-point text with a sign, and no minus on a zero."""
    text = f"{value:+.{digits}f}"
    return "+" + text[1:] if float(text) == 0 else text


def write_tables(rows, path, section=3):
    lines = [".. " + "-" * 75,
             f".. nonideal_tables.rst: generated by {COMMAND}, not edited",
             ".. " + "-" * 75, ""]
    for number, table in enumerate(TABLES, start=1):
        title = f"{section}.{number} {table.title}"
        lines += [title, "-" * len(title), "",
                  f"The tool's exact root, the behavioural ring and {table.form}, "
                  f"from ``{COMMAND}``.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  f"   * - {table.heading}", "     - tool (kHz)", "     - ring (kHz)",
                  "     - error (%)", "     - form (kHz)", "     - tool (R1/R2)th",
                  "     - ring (R1/R2)th", "     - difference", "     - form (R1/R2)th"]
        for row in (row for row in rows if row.table is table):
            lines += [f"   * - {row.label}",
                      f"     - {_kilohertz(row.tool.frequency)}",
                      f"     - {_kilohertz(row.ring.frequency)}",
                      f"     - {signed(row.frequency_error, 3)}",
                      f"     - {_kilohertz(row.form.frequency)}",
                      f"     - {row.tool.threshold:.4f}",
                      f"     - {row.ring.threshold:.4f}",
                      f"     - {signed(row.threshold_difference, 4)}",
                      f"     - {_ratio(row.form.threshold)}"]
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def report(rows):
    """Printed lines, and whether every point agrees."""
    lines = []
    for row in rows:
        verdict = "miss: " + "; ".join(row.misses) if row.misses else "ok"
        lines.append(f"{row.name:14s} tool {row.tool.frequency / 1e3:9.2f} kHz "
                     f"{row.tool.threshold:7.4f}  ring {row.ring.frequency / 1e3:9.2f} kHz "
                     f"{row.ring.threshold:7.4f}  {verdict}")
    frequency = worst(rows, lambda row: row.frequency_error)
    threshold = worst(rows, lambda row: row.threshold_difference)
    missed = [row for row in rows if row.misses]
    summary = (f"{len(rows)} points, worst frequency error "
               f"{signed(frequency.frequency_error, 3)} % at {frequency.name} "
               f"(limit {FREQUENCY_LIMIT:g} %), worst threshold difference "
               f"{signed(threshold.threshold_difference, 5)} at {threshold.name} "
               f"(limit {THRESHOLD_LIMIT:g})")
    if missed:
        lines.append(f"nonideal study missed at {len(missed)} points: {summary}")
    else:
        lines.append(f"nonideal study agrees: {summary}")
    return lines, not missed
