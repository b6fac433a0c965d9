import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from wucml import stick  # noqa: E402
from wucml.netlist import Resistor  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sticks"
EXPECT = "# expect:"
DEVICE = "# device:"
RESISTOR = "# resistor:"


class CaseError(Exception):
    pass


@dataclass
class Case:
    name: str
    text: str
    expects: list
    devices: list
    resistors: list = field(default_factory=list)

    @property
    def good(self):
        return self.name.startswith("good_")


@dataclass
class Outcome:
    name: str
    passed: bool          # faulty case: caught with the expected words; good case: clean
    message: str


@dataclass
class Report:
    faulty: list = field(default_factory=list)
    good: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    @property
    def caught(self):
        return [outcome.name for outcome in self.faulty if outcome.passed]

    @property
    def misses(self):
        return [outcome.name for outcome in self.faulty if not outcome.passed]

    @property
    def good_failures(self):
        return [outcome.name for outcome in self.good if not outcome.passed]


# CASE FILES

def _device(where, words):
    if len(words) != 9:
        raise CaseError(f"{where}: a device line needs name kind d g s b w l ng, got {len(words)} words")
    name, kind, drain, gate, source, bulk, width, length, count = words
    try:
        return (name, kind, drain, gate, source, bulk, float(width), float(length), int(count))
    except ValueError:
        raise CaseError(f"{where}: w and l must be numbers and ng a whole number") from None


def _resistor(where, words):
    if len(words) != 7:
        raise CaseError(f"{where}: a resistor line needs name kind p n b w l, got {len(words)} words")
    name, kind, one, other, body, width, length = words
    try:
        return Resistor(name, kind, one, other, body, float(width), float(length))
    except ValueError:
        raise CaseError(f"{where}: resistor w and l must be numbers") from None


def read_case(path):
    path = Path(path)
    name = path.name.removesuffix(".stick")
    if not name.startswith(("good_", "bad_")):
        raise CaseError(f"{path.name}: a case name must begin with good_ or bad_")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"{path.name}: unreadable ({error})") from None

    expects, devices, resistors = [], [], []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        where = f"{path.name}:{number}"
        line = line.strip()
        if line.startswith(EXPECT):
            words = " ".join(line[len(EXPECT):].split())
            if not words:
                raise CaseError(f"{where}: expect line without words")
            expects.append(words)
        elif line.startswith(DEVICE):
            devices.append(_device(where, line[len(DEVICE):].split()))
        elif line.startswith(RESISTOR):
            resistors.append(_resistor(where, line[len(RESISTOR):].split()))

    case = Case(name, text, expects, devices, resistors)
    if case.good and expects:
        raise CaseError(f"{path.name}: a good case carries an expect line")
    if not case.good and not (lines and lines[0].startswith(EXPECT)):
        raise CaseError(f"{path.name}: a faulty case must begin with an '{EXPECT}' line")
    return case


# RUNS

def _judge(case, message):
    flat = " ".join(message.split())
    lacking = [words for words in case.expects if words not in flat]
    if lacking:
        wanted = "; ".join(f'"{words}"' for words in lacking)
        return Outcome(case.name, False, f"wrong message: {flat} (lacks {wanted})")
    return Outcome(case.name, True, flat)


def _netlisted(case):
    return bool(case.devices or case.resistors)


def _checks(case):
    """The error message of parse or the netlist match, or None when they pass.

    Device and resistor lines together make the netlist, so a case with either is matched on both.
    """
    sticks = stick.parse(case.text, case.name)
    if _netlisted(case):
        problems = stick.match_netlist(sticks, case.devices) + stick.match_resistors(sticks, case.resistors)
        if problems:
            return " | ".join(problems)
    return None


def run_faulty(case):
    try:
        message = _checks(case)
    except stick.StickError as error:
        return _judge(case, str(error))
    except Exception as error:
        return Outcome(case.name, False, f"crashed with {type(error).__name__}: {error}")
    if message is None:
        passed = "passed parse and match_netlist" if _netlisted(case) else "passed parse"
        return Outcome(case.name, False, passed)
    return _judge(case, message)


def run_good(case):
    try:
        message = _checks(case)
    except Exception as error:
        return Outcome(case.name, False, f"{type(error).__name__}: {error}")
    if message is not None:
        return Outcome(case.name, False, message)
    return Outcome(case.name, True, "passed parse and match_netlist" if _netlisted(case) else "passed parse")


def run(directory=CASES):
    report = Report()
    paths = sorted(Path(directory).glob("*.stick"))
    if not paths:
        report.errors.append(f"no .stick cases in {directory}")
    for path in paths:
        try:
            case = read_case(path)
        except CaseError as error:
            report.errors.append(str(error))
            continue
        if case.good:
            report.good.append(run_good(case))
        else:
            report.faulty.append(run_faulty(case))
    return report


def render(report):
    lines = []
    for outcome in report.good:
        lines.append(f"{'good' if outcome.passed else 'FAILED':7} {outcome.name}: {outcome.message}")
    for outcome in report.faulty:
        lines.append(f"{'caught' if outcome.passed else 'MISSED':7} {outcome.name}: {outcome.message}")
    for error in report.errors:
        lines.append(f"{'ERROR':7} {error}")
    lines.append(f"hit rate: {len(report.caught)} of {len(report.faulty)} faulty cases caught")
    lines.append("misses: " + (", ".join(report.misses) or "none"))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: stick_cases.py [CASE_DIRECTORY]", file=sys.stderr)
        return 2
    report = run(argv[0] if argv else CASES)
    for line in render(report):
        print(line)
    return 1 if report.errors or report.good_failures else 0


if __name__ == "__main__":
    sys.exit(main())
