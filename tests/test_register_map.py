import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from viglo import cosim

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc/integration/register_map.md"
TESTBENCH = ROOT / "tests/tb/viglo_regs_map_tb.sv"
SOURCES = [ROOT / "rtl" / name for name in
           ("viglo_icg.sv", "viglo_mash.sv", "viglo_ratio.sv", "viglo_seq.sv", "viglo_lock.sv", "viglo_regs.sv",
            "viglo_top.sv")] + [TESTBENCH]
RUN_SECONDS = 60
WORD = 0xFFFFFFFF
ADDRESSES = range(16)
COLUMNS = ["Address", "Name", "Bits", "Width", "Field", "Reset", "Access", "Meaning"]

# FIELDS AGAINST THE RTL
# RW fields and the viglo_regs output (name, lowest bit) that holds them.
RW_PORTS = {
    ("CONTROL", "RUN"): ("run", 0),
    ("CONTROL", "CLK_FREE"): ("clk_free", 0),
    ("RATIO", "N"): ("target", 20),
    ("RATIO", "F"): ("target", 0),
    ("STEP", "N"): ("step_target", 20),
    ("STEP", "F"): ("step_target", 0),
    ("LIMITS", "ACCEPT"): ("accept_width", 0),
    ("LIMITS", "KV_FLOOR"): ("kv_floor", 0),
    ("OVERRIDE", "BAND_EN"): ("band_override_enable", 0),
    ("OVERRIDE", "BAND"): ("band_override", 0),
    ("OVERRIDE", "CODE_EN"): ("code_override_enable", 0),
    ("OVERRIDE", "CODE"): ("code_override", 0),
}
# R fields that show a viglo_regs status input (name, lowest bit).
R_INPUTS = {
    ("STATUS", "STATE"): ("state", 0),
    ("STATUS", "LOCKED"): ("locked", 0),
    ("STATUS", "CAL_FAIL"): ("cal_fail", 0),
    ("STATUS", "FAIL_CAUSE"): ("fail_cause", 0),
    ("STATUS", "WHI"): ("whi", 0),
    ("STATUS", "WLO"): ("wlo", 0),
    ("STATUS", "ALIGNED"): ("aligned", 0),
    ("STATUS", "EN"): ("en", 0),
    ("STATUS", "COUNTING"): ("counting", 0),
    ("CALIBRATION", "BAND"): ("band", 0),
    ("CALIBRATION", "CODE"): ("code", 0),
    ("CALIBRATION", "KV_COUNT"): ("kv_count", 0),
    ("BAND_COUNT", "C"): ("band_count", 0),
    ("ACTIVE", "N"): ("active_ratio", 20),
    ("ACTIVE", "F"): ("active_ratio", 0),
}
# Sticky R flags, each set by its own event on the bare block and cleared by CLEAR.
STICKY = [("STATUS", "ERR_RATIO"), ("STATUS", "ERR_STEP"), ("STATUS", "ERR_RANGE"), ("STATUS", "LOCK_LOST"),
          ("STATUS", "COUNT_ERROR"), ("STATUS", "RESTARTED")]
W_FIELDS = [("CONTROL", "CLEAR")]


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Field:
    register: str
    address: int
    name: str
    high: int
    low: int
    reset: int
    access: str

    @property
    def key(self):
        return (self.register, self.name)

    @property
    def width(self):
        return self.high - self.low + 1

    @property
    def ones(self):
        return (1 << self.width) - 1

    @property
    def mask(self):
        return self.ones << self.low

    def place(self, value):
        return (value & self.ones) << self.low

    def take(self, word):
        return (word >> self.low) & self.ones


# TABLE PARSER

def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table row: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def _number(text, what):
    if re.fullmatch(r"0x[0-9A-Fa-f]+", text):
        return int(text, 16)
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise TableError(f"{what} {text!r} is not a number")


def parse_register_table(text):
    """Fields of the first table under the heading 'Registers'; any row that does not parse raises."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if re.fullmatch(r"##\s+Registers\s*", line))
    except StopIteration:
        raise TableError("no 'Registers' section") from None
    section = []
    for line in lines[start + 1:]:
        if re.match(r"##\s", line):
            break
        section.append(line)
    rows = []
    for line in section:
        if line.lstrip().startswith("|"):
            rows.append(line)
        elif rows:
            break
    if len(rows) < 3:
        raise TableError("no register table in the 'Registers' section")
    if _cells(rows[0]) != COLUMNS:
        raise TableError(f"table header {_cells(rows[0])} is not {COLUMNS}")
    separator = _cells(rows[1])
    if len(separator) != len(COLUMNS) or not all(re.fullmatch(r":?-{3,}:?", cell) for cell in separator):
        raise TableError(f"bad separator row {rows[1]!r}")

    fields, addresses, names = [], set(), set()
    address = register = None
    for line in rows[2:]:
        cells = _cells(line)
        if len(cells) != len(COLUMNS):
            raise TableError(f"{len(cells)} cells in {line!r}")
        address_text, name_text, bits, width_text, field_name, reset_text, access, _ = cells
        if address_text:
            if not re.fullmatch(r"0x[0-9A-F]", address_text):
                raise TableError(f"address {address_text!r}")
            if not re.fullmatch(r"[A-Z][A-Z_]*", name_text):
                raise TableError(f"register name {name_text!r}")
            address, register = int(address_text, 16), name_text
            if address in addresses or register in names:
                raise TableError(f"register {register} at {address_text} listed twice")
            addresses.add(address)
            names.add(register)
        elif name_text or register is None:
            raise TableError(f"row without its register: {line!r}")
        match = re.fullmatch(r"(\d+)(?::(\d+))?", bits)
        if not match:
            raise TableError(f"bits {bits!r} in {line!r}")
        high = int(match[1])
        low = int(match[2]) if match[2] is not None else high
        if not 0 <= low <= high <= 31:
            raise TableError(f"bits {bits!r} in {line!r}")
        if _number(width_text, "width") != high - low + 1:
            raise TableError(f"width {width_text} does not match bits {bits} in {line!r}")
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", field_name):
            raise TableError(f"field name {field_name!r}")
        if access not in ("RW", "R", "W"):
            raise TableError(f"access {access!r} in {line!r}")
        field = Field(register, address, field_name, high, low, _number(reset_text, "reset"), access)
        if field.reset > field.ones:
            raise TableError(f"reset {reset_text} does not fit {field.width} bits in {line!r}")
        if access == "W" and field.reset != 0:
            raise TableError(f"W field {field_name} must reset to 0, as it reads 0")
        for other in fields:
            if other.address == address and (other.name == field_name or other.mask & field.mask):
                raise TableError(f"{register}.{field_name} overlaps {register}.{other.name}")
        fields.append(field)
    return fields


# SIMULATION

@dataclass
class Bench:
    image: Path
    workdir: Path
    inputs: dict     # name: (index, width)
    outputs: dict    # name: (index, width)


class Script:
    """Bus commands for the testbench, with what each read and output line should show."""

    def __init__(self, bench):
        self.bench = bench
        self.lines = []
        self.reads = []     # (address, top, regs, label), None where not checked
        self.ports = []     # (expected {name: value}, label)

    def reset(self):
        self.lines.append("X")

    def write(self, address, data):
        self.lines.append(f"W {address:x} {data & WORD:x}")

    def read(self, address, top=None, regs=None, label=""):
        self.lines.append(f"R {address:x}")
        self.reads.append((address, top, regs, label))

    def drive(self, name, value):
        index, width = self.bench.inputs[name]
        if value >> width:
            raise ValueError(f"{value:#x} does not fit input {name} of {width} bits")
        self.lines.append(f"S {index} {value:x}")

    def pulse(self, name):
        self.drive(name, 1)
        self.idle(1)
        self.drive(name, 0)

    def outputs(self, expected, label=""):
        self.lines.append("O")
        self.ports.append((expected, label))

    def idle(self, cycles):
        self.lines.append(f"C {cycles}")


def _hex(text):
    if not re.fullmatch(r"[0-9a-f]+", text):
        raise AssertionError(f"unknown bits in {text!r}")
    return int(text, 16)


def simulate(bench, lines, name):
    commands = bench.workdir / f"{name}.txt"
    commands.write_text("\n".join(lines) + "\n")
    try:
        ran = subprocess.run(["vvp", "-n", str(bench.image), f"+commands={commands}"], cwd=bench.workdir,
                             capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise AssertionError(f"{name}: vvp ran past {RUN_SECONDS} s") from None
    if ran.returncode != 0:
        raise AssertionError(f"{name}: vvp failed: {ran.stderr.strip()[-400:]}")
    (bench.workdir / f"{name}.log").write_text(ran.stdout)
    log = ran.stdout.splitlines()
    if not log or log[-1] != "END":
        raise AssertionError(f"{name}: the testbench did not reach its end: {log[-3:]}")
    return log[:-1]


def run(bench, script, name):
    """Run SCRIPT; return the list of mismatches between the log and what the script expects."""
    reads, ports = [], []
    for line in simulate(bench, script.lines, name):
        words = line.split()
        if words[0] == "READ" and len(words) == 4:
            reads.append(tuple(_hex(word) for word in words[1:]))
        elif words[0] == "PORTS" and len(words) == 1 + len(bench.outputs):
            ports.append([_hex(word) for word in words[1:]])
        elif words[0] in ("INPUT", "OUTPUT") and len(words) == 4:
            continue
        else:
            raise AssertionError(f"{name}: unparsed line {line!r}")
    if len(reads) != len(script.reads) or len(ports) != len(script.ports):
        raise AssertionError(f"{name}: {len(reads)} reads and {len(ports)} port lines, "
                             f"expected {len(script.reads)} and {len(script.ports)}")

    misses = []
    for (address, top, regs, label), (read_address, top_read, regs_read) in zip(script.reads, reads):
        assert read_address == address
        if top is not None and top_read != top:
            misses.append(f"{label}: viglo_top reads {top_read:08x} at {address:#x}, expected {top:08x}")
        if regs is not None and regs_read != regs:
            misses.append(f"{label}: viglo_regs reads {regs_read:08x} at {address:#x}, expected {regs:08x}")
    order = sorted(bench.outputs, key=lambda port: bench.outputs[port][0])
    for (expected, label), values in zip(script.ports, ports):
        for port, value in expected.items():
            got = values[order.index(port)]
            if got != value:
                misses.append(f"{label}: output {port} is {got:#x}, expected {value:#x}")
    return misses


# MODEL OF THE DOCUMENT

def legal(n, fraction):
    return 7 <= n <= 10 and not (n == 10 and fraction != 0)


class Model:
    """Register contents as the document gives them, with the side effects of each write.

    TOP is True for viglo_top, where the sequencer runs, and False for the bare viglo_regs, whose
    status inputs the test drives from 0.
    """

    def __init__(self, fields, top):
        self.fields = fields
        self.top = top
        self.by_key = {field.key: field for field in fields}
        self.values = {field.key: field.reset for field in fields}
        if not top:
            for field in fields:
                if field.access == "R":
                    self.values[field.key] = 0

    def field(self, register, name):
        try:
            return self.by_key[(register, name)]
        except KeyError:
            raise AssertionError(f"the register table has no field {register}.{name}") from None

    def at(self, address):
        return [field for field in self.fields if field.address == address]

    def word(self, address):
        return sum(field.place(self.values[field.key]) for field in self.at(address) if field.access != "W")

    def unused(self, address):
        used = 0
        for field in self.at(address):
            used |= field.mask
        return WORD & ~used

    def compose(self, address, changes=None, unused_ones=True):
        """Write data for ADDRESS: RW fields at their values or CHANGES, W fields 0, unused bits 1."""
        changes = changes or {}
        data = self.unused(address) if unused_ones else 0
        for field in self.at(address):
            if field.access == "RW":
                data |= field.place(changes.get(field.name, self.values[field.key]))
            elif field.access == "W":
                data |= field.place(changes.get(field.name, 0))
        return data

    def value(self, register, name):
        return self.values[self.field(register, name).key]

    def flag(self, name):
        self.values[self.field("STATUS", name).key] = 1

    def ports(self):
        expected = {}
        for key, (port, low) in RW_PORTS.items():
            expected[port] = expected.get(port, 0) | (self.value(*key) << low)
        return expected

    def clear_flags(self):
        for key in STICKY:
            self.values[self.field(*key).key] = 0

    def apply_write(self, address, data):
        fields = self.at(address)
        if not fields:
            return
        register = fields[0].register
        if register in ("RATIO", "STEP"):
            if not legal(self.field(register, "N").take(data), self.field(register, "F").take(data)):
                self.flag("ERR_RATIO")
                return
            # With RUN = 1 the sequencer is in REG_UP here, not RUN, so it refuses the step as a size
            # error. With RUN = 0 it drops the step without a flag.
            if register == "STEP" and self.top and self.value("CONTROL", "RUN"):
                self.flag("ERR_STEP")
        for field in fields:
            if field.access == "RW":
                self.values[field.key] = field.take(data)
        if register == "CONTROL":
            if self.field("CONTROL", "CLEAR").take(data):
                self.clear_flags()
            if self.top:
                # RUN = 1 takes the sequencer from IDLE to REG_UP, which lasts 1024 cycles.
                self.values[self.field("STATUS", "STATE").key] = self.value("CONTROL", "RUN")


def sweep(script, model, label):
    for address in ADDRESSES:
        expected = model.word(address)
        if model.top:
            script.read(address, top=expected, label=label)
        else:
            script.read(address, regs=expected, label=label)


def write(script, model, address, data, label, settle=4):
    """Write on the bus, update MODEL and check every address and, for the bare block, its outputs."""
    script.write(address, data)
    model.apply_write(address, data)
    script.idle(settle)
    sweep(script, model, label)
    if not model.top:
        script.outputs(model.ports(), label)


# CHECKS
# Each check builds one command file and returns its mismatches.

def check_coverage(fields, bench):
    """Every field of the table is tied to the RTL, every RTL port slice to one field, and back."""
    misses = []
    keys = {field.key: field for field in fields}
    tied = {**{key: "RW" for key in RW_PORTS}, **{key: "R" for key in R_INPUTS},
            **{key: "R" for key in STICKY}, **{key: "W" for key in W_FIELDS}}
    for key, field in keys.items():
        if key not in tied:
            misses.append(f"{field.register}.{field.name} has no counterpart in the RTL")
        elif tied[key] != field.access:
            misses.append(f"{field.register}.{field.name} is {field.access} in the table, {tied[key]} in the RTL")
    for key in tied:
        if key not in keys:
            misses.append(f"{key[0]}.{key[1]} of the RTL is missing from the table")

    # the fields that share a port must fill it exactly
    for table, widths in ((RW_PORTS, bench.outputs), (R_INPUTS, bench.inputs)):
        slices = {}
        for key, (port, low) in table.items():
            if key in keys:
                slices.setdefault(port, []).append((low, keys[key].width, key))
        for port, parts in slices.items():
            width = widths[port][1]
            covered = 0
            for low, field_width, key in parts:
                bits = ((1 << field_width) - 1) << low
                if bits & covered or low + field_width > width:
                    misses.append(f"{key[0]}.{key[1]} ({field_width} bits) does not fit {port}[{width - 1}:0]")
                covered |= bits
            if covered != (1 << width) - 1:
                misses.append(f"the fields on {port} cover {covered:#x} of its {width} bits")
    return misses


def check_reset(fields, bench):
    # Every address straight after reset, and the bare block's outputs against the RW reset values.
    script = Script(bench)
    model = Model(fields, top=True)
    bare = Model(fields, top=False)
    script.reset()
    sweep(script, model, "after reset")
    script.outputs(bare.ports(), "outputs after reset")
    return run(bench, script, "reset")


def rw_values(field):
    """Values written to an RW field: ones and zeros, and for N the legal pair 7 and 8 as well."""
    values = [field.ones, 0]
    if field.name == "N":
        # N must stay within 7 to 10, so 0111 and 1000 are the legal writes that set and clear every bit.
        values += [7, 8]
    return values


def check_read_write(fields, bench):
    # Each RW field gets ones and zeros with the other fields at their values and the unused bits
    # at 1. The sweep after each write checks the field, the rest of the register and every other
    # address. RATIO and STEP refuse an illegal ratio (ones or zeros of N, ones of F at N = 10)
    # and keep their contents, which the model follows. RUN = 1 starts the sequencer, so STATE
    # reads REG_UP until RUN is written back to 0.
    script = Script(bench)
    top = Model(fields, top=True)
    bare = Model(fields, top=False)
    script.reset()
    for field in fields:
        if field.access != "RW":
            continue
        for value in rw_values(field):
            label = f"{field.register}.{field.name} written {value:#x}"
            data = top.compose(field.address, {field.name: value})
            script.write(field.address, data)
            top.apply_write(field.address, data)
            bare.apply_write(field.address, data)
            script.idle(4)
            sweep(script, top, label)
            script.outputs(bare.ports(), label)
    return run(bench, script, "read_write")


def check_read_only(fields, bench):
    # viglo_top: ones and zeros written to every address that holds R fields change nothing.
    script = Script(bench)
    top = Model(fields, top=True)
    script.reset()
    for address in sorted({field.address for field in fields if field.access == "R"}):
        for data in (WORD, 0):
            write(script, top, address, data, f"write {data:#x} to R address {address:#x}")
    return run(bench, script, "read_only")


def check_read_only_positions(fields, bench):
    # Bare viglo_regs: each status input driven alone to ones shows only its own field, each sticky
    # flag set by its own event shows only its own bit, and with every input high the unused bits
    # and unlisted addresses still read 0 and writes to the R addresses change nothing.
    script = Script(bench)
    bare = Model(fields, top=False)
    script.reset()
    sweep(script, bare, "bare block after reset")

    misses = []
    for key, (port, low) in R_INPUTS.items():
        field = bare.field(*key)
        if low + field.width > bench.inputs[port][1]:
            misses.append(f"{field.register}.{field.name} does not fit the input {port}")
            continue
        script.drive(port, field.ones << low)
        script.idle(1)
        bare.values[key] = field.ones
        script.read(field.address, regs=bare.word(field.address), label=f"{port} high")
        script.drive(port, 0)
        script.idle(1)
        bare.values[key] = 0
        script.read(field.address, regs=bare.word(field.address), label=f"{port} low again")

    events = {
        # RATIO written with N = 0
        ("STATUS", "ERR_RATIO"): lambda: script.write(bare.field("RATIO", "N").address, 0),
        ("STATUS", "ERR_STEP"): lambda: script.pulse("step_refused_size"),
        ("STATUS", "ERR_RANGE"): lambda: script.pulse("step_refused_range"),
        ("STATUS", "COUNT_ERROR"): lambda: script.pulse("count_fault"),
        ("STATUS", "RESTARTED"): lambda: script.pulse("self_restart"),
    }
    for key in STICKY:
        field = bare.field(*key)
        if key == ("STATUS", "LOCK_LOST"):
            # LOCKED falls while EN stays high
            script.drive("en", 1)
            script.drive("locked", 1)
            script.idle(2)
            script.drive("locked", 0)
            script.idle(2)
            script.drive("en", 0)
        else:
            events[key]()
        script.idle(2)
        bare.values[key] = 1
        script.read(field.address, regs=bare.word(field.address), label=f"{field.name} set by its event")
        clear = bare.field("CONTROL", "CLEAR")
        write(script, bare, clear.address, bare.compose(clear.address, {"CLEAR": 1}, unused_ones=False),
              f"CLEAR after {field.name}")

    # every input high and every flag set, so every R field of the table must read ones
    for port in sorted({port for port, _ in R_INPUTS.values()}):
        script.drive(port, (1 << bench.inputs[port][1]) - 1)
    for field in fields:
        if field.access == "R":
            bare.values[field.key] = field.ones
    for key in STICKY:
        if key == ("STATUS", "LOCK_LOST"):
            script.drive("locked", 0)
            script.idle(2)
            script.drive("locked", 1)
        else:
            events[key]()
    script.idle(2)
    sweep(script, bare, "every status input high")
    for address in sorted({field.address for field in fields if field.access == "R"}):
        for data in (WORD, 0):
            write(script, bare, address, data, f"write {data:#x} to {address:#x} with every input high")
    return misses + run(bench, script, "read_only_positions")


def check_write_only(fields, bench):
    # CLEAR reads 0 and clears the sticky flags on viglo_top. RUN = 1 puts the sequencer in REG_UP,
    # where a STEP write is refused with ERR_STEP, and an N = 0 RATIO write sets ERR_RATIO. The
    # clear is written with RUN = 1 and the unused bits at 1, so CONTROL must read RUN alone.
    script = Script(bench)
    top = Model(fields, top=True)
    script.reset()
    run_field = top.field("CONTROL", "RUN")
    step = top.field("STEP", "N")
    ratio = top.field("RATIO", "N")
    write(script, top, run_field.address, top.compose(run_field.address, {"RUN": 1}), "RUN = 1")
    write(script, top, step.address, top.compose(step.address, {"N": 8}, unused_ones=False), "STEP in REG_UP")
    write(script, top, ratio.address, 0, "RATIO with N = 0")
    for field in fields:
        if field.access != "W":
            continue
        write(script, top, field.address, top.compose(field.address, {field.name: field.ones}),
              f"{field.name} written 1")
    write(script, top, run_field.address, top.compose(run_field.address, {"RUN": 0}), "RUN = 0")
    return run(bench, script, "write_only")


def check_unlisted(fields, bench):
    # Ones and zeros written to each address that the table does not list: it reads 0 and
    # nothing else moves.
    script = Script(bench)
    top = Model(fields, top=True)
    script.reset()
    listed = {field.address for field in fields}
    for address in ADDRESSES:
        if address not in listed:
            for data in (WORD, 0):
                write(script, top, address, data, f"write {data:#x} to unlisted {address:#x}")
    return run(bench, script, "unlisted")


CHECKS = [check_coverage, check_reset, check_read_write, check_read_only, check_read_only_positions,
          check_write_only, check_unlisted]


# FIXTURES

@pytest.fixture(scope="module")
def fields():
    return parse_register_table(DOCUMENT.read_text())


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("register_map")
    image = cosim.compile_sources(SOURCES, workdir / "register_map.vvp")
    listed = Bench(image, workdir, {}, {})
    for line in simulate(listed, [], "ports"):
        kind, index, name, width = line.split()
        if kind not in ("INPUT", "OUTPUT"):
            raise AssertionError(f"unparsed line {line!r}")
        (listed.inputs if kind == "INPUT" else listed.outputs)[name] = (int(index), int(width))
    assert listed.inputs and listed.outputs
    return listed


# TESTS

@pytest.mark.parametrize("check", CHECKS, ids=lambda check: check.__name__.removeprefix("check_"))
def test_register_map_against_rtl(fields, bench, check):
    misses = check(fields, bench)
    assert not misses, "\n".join(misses[:40])


def _replace_cell(text, register, field, column, value):
    """TEXT with one cell of the row of REGISTER.FIELD replaced."""
    lines = text.splitlines()
    current = None
    for index, line in enumerate(lines):
        if not line.startswith("| "):
            continue
        cells = _cells(line)
        if len(cells) != len(COLUMNS):
            continue
        if cells[1]:
            current = cells[1]
        if current == register and cells[4] == field:
            cells[COLUMNS.index(column)] = value
            lines[index] = "| " + " | ".join(cells) + " |"
            return "\n".join(lines)
    raise AssertionError(f"no row {register}.{field}")


@pytest.mark.parametrize("changes", [
    [("LIMITS", "ACCEPT", "Reset", "46")],
    [("RATIO", "N", "Reset", "8")],
    [("CALIBRATION", "CODE", "Reset", "0")],
    [("STATUS", "ERR_RANGE", "Bits", "11"), ("STATUS", "LOCK_LOST", "Bits", "10")],
    [("OVERRIDE", "BAND_EN", "Bits", "4"), ("OVERRIDE", "BAND", "Bits", "3:0")],
    [("CALIBRATION", "KV_COUNT", "Bits", "22:11")],
    [("LIMITS", "KV_FLOOR", "Bits", "18:8"), ("LIMITS", "KV_FLOOR", "Width", "11")],
    [("STATUS", "STATE", "Bits", "2:0"), ("STATUS", "STATE", "Width", "3")],
    [("OVERRIDE", "CODE", "Access", "R")],
    [("STATUS", "COUNTING", "Access", "RW")],
    [("CONTROL", "CLK_FREE", "Bits", "3")],
    [("CONTROL", "CLK_FREE", "Reset", "1")],
], ids=lambda changes: "-".join(f"{register}.{field}.{column}" for register, field, column, _ in changes))
def test_simulation_catches_a_wrong_table(bench, changes, tmp_path):
    # A copy of the document with one error must fail at least one of the simulated checks.
    bench = replace(bench, workdir=tmp_path)
    text = DOCUMENT.read_text()
    for register, field, column, value in changes:
        text = _replace_cell(text, register, field, column, value)
    wrong = parse_register_table(text)
    for check in CHECKS:
        if check is not check_coverage and check(wrong, bench):
            return
    pytest.fail(f"no simulated check caught {changes}")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("## Registers", "## Register fields"),
    lambda text: text.replace("| Address | Name | Bits | Width |", "| Address | Name | Bits |"),
    lambda text: text.replace("| | | 19:8 | 12 | KV_FLOOR |", "| | | 19-8 | 12 | KV_FLOOR |"),
    lambda text: text.replace("| | | 19:8 | 12 | KV_FLOOR |", "| | | 19:8 | 11 | KV_FLOOR |"),
    lambda text: text.replace("| 47 | RW |", "| 47 | RO |"),
    lambda text: text.replace("| | | 4:1 | 4 | BAND | 0 | RW |", "| | | 4:1 | 4 | BAND | 0 RW |"),
    lambda text: text.replace("| 0xB | ACTIVE |", "| 0x9 | ACTIVE |"),
    lambda text: text.replace("| | | 12:6 | 7 | CODE | 64 |", "| | | 12:6 | 7 | CODE | 128 |"),
    lambda text: text.replace("| 0x3 | LIMITS | 7:0 |", "| 0x3 | LIMITS | 8:0 |"),
])
def test_garbled_table_is_refused(garble):
    text = DOCUMENT.read_text()
    garbled = garble(text)
    assert garbled != text, "the garbling found nothing to change in the document"
    with pytest.raises(TableError):
        parse_register_table(garbled)
