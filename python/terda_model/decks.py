"""ngspice decks for the block runs of the model fit and for the model itself."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_ELEMENTS = ROOT / "benches" / "bench.inc"
ANALOG = ROOT / "spice" / "terda_analog.spice"
PATH = ROOT / "spice" / "terda_path.spice"

# blocks of terda_path that the model stands in for; its other parts stay in the model's path
MODELLED_BLOCKS = {"terda_input", "terda_bias", "terda_vc", "terda_core"}

# pins of terda_package, board side then die side, as the fixtures connect them
PACKAGE_PINS = """vdd vdd_logic 0 in1p in1n in2p in2n outp outn iref1 iref2
+ pd1_in g1_1 g1_2 g1_3 g1_4 pd2_in g2_1 g2_2 g2_3 g2_4
+ die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4"""
DIE_PINS = """die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4"""

# levels of the transistor p1db bench, extended below for a path that compresses early and
# above for one with less gain in front of the output
P1DB_BENCH_LEVELS = [-30, -8, -6, -4, -2, 0, 1, 2, 3, 4, 5, 6, 7]
SWEEP_LEVELS = sorted(
    set(P1DB_BENCH_LEVELS) | {-26, -22, -18, -14, -12, -10, 8, 9, 10, 11, 12, 13, 14, 15, 16}
)
P1DB_CARRIER = 900e6
P1DB_STOP = 30e-9
P1DB_STEP = 10e-12
P1DB_RECORD = 10e-9

# the smallest-signal level, which sets the reference gain
REFERENCE_LEVEL = -30

def drive_amplitude(level_dbm):
    """Open-circuit differential drive for an available power into the 100 Ohm differential source."""
    return (0.8 * 10 ** (level_dbm / 10)) ** 0.5


def defined_cells(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def bench_elements(netlist_path):
    """bench.inc with $ROOT expanded and without the includes of cells the netlist already holds."""
    cells = defined_cells(Path(netlist_path).read_text())
    lines = []
    for line in BENCH_ELEMENTS.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/spice/(\w+)\.spice", line, re.I)
        if match and match.group(1).lower() in cells:
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def model_card(parameters):
    fields = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f".model terda_va terda_path_model {fields}"


def subcircuit_lines(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    if match is None:
        raise ValueError(f"{path}: no {name} subcircuit")
    return match.group(0).splitlines()


def model_path():
    """terda_path with its transistor blocks replaced by the model, named terda_path_model.

    The passives that terda_path holds besides those blocks (snubber, decap, wire loads) stay,
    because they carry the even-order current on the die.
    """
    lines = subcircuit_lines(PATH, "terda_path")
    pins = lines[0].split()[2:]
    if len(pins) != 13:
        raise ValueError(f"{PATH}: terda_path has {len(pins)} pins, the model has 13")
    kept, removed = [], set()
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in MODELLED_BLOCKS:
            removed.add(words[-1].lower())
            continue
        kept.append(line)
    if removed != MODELLED_BLOCKS:
        raise ValueError(f"{PATH}: terda_path lacks {', '.join(sorted(MODELLED_BLOCKS - removed))}")
    head = f".subckt terda_path_model {' '.join(pins)}"
    return "\n".join([head, f"npath {' '.join(pins)} terda_va", *kept, ".ends terda_path_model"])


def model_analog():
    """terda_analog with every terda_path instance replaced by terda_path_model."""
    lines = [line.replace("terda_analog", "terda_analog_model") for line in subcircuit_lines(ANALOG, "terda_analog")]
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "terda_path":
            lines[index] = " ".join([*words[:-1], "terda_path_model"])
            count += 1
    if count != 2:
        raise ValueError(f"{ANALOG}: {count} terda_path instances in terda_analog, expected 2")
    return model_path() + "\n\n" + "\n".join(lines)


def model_fixture():
    """terda_fixture with the model macro in place of terda_analog, named terda_fixture_model."""
    text = BENCH_ELEMENTS.read_text()
    match = re.search(r"^\.subckt terda_fixture .*?^\.ends terda_fixture\s*$", text, re.M | re.S)
    if match is None:
        raise ValueError(f"{BENCH_ELEMENTS}: no terda_fixture subcircuit")
    fixture = match.group(0).replace("terda_fixture", "terda_fixture_model")
    fixture = fixture.replace(" terda_analog\n", " terda_analog_model\n")
    if "terda_analog_model" not in fixture:
        raise ValueError(f"{BENCH_ELEMENTS}: terda_fixture does not end its xdut line with terda_analog")
    analog = model_analog()
    # Static logic for long records: the kit buffers would cost more than the model itself.
    # The model sits behind the same package as in terda_fixture.
    static = f""".subckt terda_fixture_static vdd vdd_logic drive1 drive2 pd1 b11 b12 b13 b14 pd2 b21 b22 b23 b24
+ in1p in1n in2p in2n outp outn load
xsrc1 in1p in1n drive1 terda_source
xsrc2 in2p in2n drive2 terda_source
xiref1 iref1 terda_iref
xiref2 iref2 terda_iref
rpd1 pd1 pd1_in 50
r11 b11 g1_1 50
r12 b12 g1_2 50
r13 b13 g1_3 50
r14 b14 g1_4 50
rpd2 pd2 pd2_in 50
r21 b21 g2_1 50
r22 b22 g2_2 50
r23 b23 g2_3 50
r24 b24 g2_4 50
xpkg {PACKAGE_PINS}
+ terda_package
xdut {DIE_PINS}
+ terda_analog_model
xbalun outp outn vdd load terda_balun
.ends terda_fixture_static"""
    return analog + "\n\n" + fixture + "\n\n" + static


class DeckWriter:
    """Writes decks into one run folder, each on the corner's header and netlist."""

    def __init__(self, run_dir, header, netlist, parameters=None):
        self.run_dir = Path(run_dir)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.parameters = parameters

    def preamble(self, title):
        text = [f"* {title}", f".include {self.header}", f".include {self.netlist}", bench_elements(self.netlist)]
        if self.parameters is not None:
            text += [model_card(self.parameters), model_fixture()]
        return "\n".join(text) + "\n"

    def control_start(self):
        lines = [".control"]
        lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        return "\n".join(lines) + "\n"

    def write(self, name, text):
        path = self.run_dir / name
        path.write_text(text)
        return path

    def fixture(self, drive_node, static=False):
        name = "terda_fixture" if self.parameters is None else "terda_fixture_model"
        if static:
            name = "terda_fixture_static"
        return (
            f"xfix vdd vdd_logic {drive_node} quiet pd1 b1 b2 b3 b4 hi lo lo lo lo"
            f" in1p in1n in2p in2n outp outn load\n+ {name}\n"
        )

    def block(self, drive_node):
        """One path on its own, outputs held at the supply through ammeters."""
        if self.parameters is None:
            dut = "xdut vdd vdd_logic 0 inp inn outp outn iref pd_buf g1 g2 g3 g4 terda_path"
        else:
            dut = "xdut vdd vdd_logic 0 inp inn outp outn iref pd_buf g1 g2 g3 g4 terda_path_model"
        return f"""xsrc inp inn {drive_node} terda_source
xiref iref terda_iref
xlpd pd pd_buf vdd_logic 0 terda_logic
xl1 b1 g1 vdd_logic 0 terda_logic
xl2 b2 g2 vdd_logic 0 terda_logic
xl3 b3 g3 vdd_logic 0 terda_logic
xl4 b4 g4 vdd_logic 0 terda_logic
{dut}
vsp outp vdd dc 0 ac {{out_ac}}
vsn outn vdd dc 0 ac {{out_ac}} 180
"""

    @staticmethod
    def supplies_and_code(supply=None):
        level = "{vdd}" if supply is None else f"{supply:.6g}"
        return f".param supply={level} code=4 in_ac=1 out_ac=0 down=0\n" + """vdd vdd 0 {supply}
vlogic vdd_logic 0 {vdd_logic}
vhi hi 0 {vdd_logic}
vlo lo 0 0
vb1 b1 0 {vdd_logic*(code>=1)}
vb2 b2 0 {vdd_logic*(code>=2)}
vb3 b3 0 {vdd_logic*(code>=3)}
vb4 b4 0 {vdd_logic*(code>=4)}
vquiet quiet 0 0
"""

    def ac_block(self, codes, supplies):
        """Short-circuit transconductance, output admittance and the input's share of the drive
        at 900 MHz, one path."""
        cases = []
        for supply in supplies:
            for code in codes:
                key = f"{code}_{supply:.4f}".replace(".", "p")
                cases.append(f"""alterparam supply={supply:.6g}
alterparam code={code}
alterparam in_ac=1
alterparam out_ac=0
reset
op
let idc = -(i(vsp) + i(vsn)) / 2
echo "idc_{key} $&idc" >> ac_block.txt
ac lin 1 900meg 900meg
let g = -(i(vsp) - i(vsn)) / v(inp, inn)
let gre = real(g)
let gim = imag(g)
echo "gm_re_{key} $&gre" >> ac_block.txt
echo "gm_im_{key} $&gim" >> ac_block.txt
let share = abs(v(inp, inn) / v(drive))
echo "share_{key} $&share" >> ac_block.txt
alterparam in_ac=0
alterparam out_ac=1
reset
ac lin 1 900meg 900meg
let y = -(i(vsp) - i(vsn)) / v(outp, outn)
let yre = real(y)
let yim = imag(y)
echo "y_re_{key} $&yre" >> ac_block.txt
echo "y_im_{key} $&yim" >> ac_block.txt
""")
        text = self.preamble("TERDA block run, transconductance and output admittance at 900 MHz")
        text += self.supplies_and_code()
        text += "vdrive drive 0 dc 0 ac {in_ac}\nvpd pd 0 {down*vdd_logic}\n"
        text += self.block("drive")
        text += ".options method=gear reltol=1e-4\n"
        text += self.control_start()
        # output admittance of the powered-down path, the other path's load in the fixture
        cases.append(f"""alterparam supply={supplies[0]:.6g}
alterparam code=0
alterparam in_ac=0
alterparam out_ac=1
alterparam down=1
reset
ac lin 1 900meg 900meg
let y = -(i(vsp) - i(vsn)) / v(outp, outn)
let yre = real(y)
let yim = imag(y)
echo "y_re_down $&yre" >> ac_block.txt
echo "y_im_down $&yim" >> ac_block.txt
alterparam down=0
""")
        text += 'echo "" > ac_block.txt\n' + "".join(cases)
        text += ".endc\n.end\n"
        return self.write("ac_block.sp", text)

    def ac_fixture(self, name, codes):
        """Voltage gain at 900 MHz through the transformer, as the gain bench takes it."""
        cases = "".join(
            f"""alterparam code={code}
reset
ac lin 1 900meg 900meg
let gain = db(v(outp, outn) / v(in1p, in1n))
echo "gain_{code} $&gain" >> {name}.txt
"""
            for code in codes
        )
        text = self.preamble("TERDA voltage gain at 900 MHz per code, path 2 powered down")
        text += self.supplies_and_code()
        text += "vdrive drive1 0 dc 0 ac 1\nvpd1 pd1 0 0\n" + self.fixture("drive1")
        text += ".options method=gear reltol=1e-4\n"
        text += self.control_start() + f'echo "" > {name}.txt\n' + cases + ".endc\n.end\n"
        return self.write(f"{name}.sp", text)

    def compression(self, name, levels, supply=None, carrier=P1DB_CARRIER):
        """Drive levels at code 4, each from its own operating point, as the p1db bench runs them."""
        loops = []
        for level in levels:
            key = f"{name}_{level:+d}".replace("+", "p").replace("-", "m")
            loops.append(f"""reset
alter vdrive sin = [ 0 {drive_amplitude(level):.9g} {carrier:.9g} ]
tran {P1DB_STEP:g} {P1DB_STOP:g}
wrdata {key}.txt v(load)
echo "{key} {level}" >> {name}_levels.txt
""")
        text = self.preamble(
            f"TERDA compression sweep at {carrier / 1e6:g} MHz, path 1 at code 4, path 2 powered down"
        )
        text += self.supplies_and_code(supply)
        text += f"vdrive drive1 0 sin(0 0.01 {carrier:.9g})\nvpd1 pd1 0 0\n"
        text += self.fixture("drive1", static=self.parameters is not None)
        text += ".options method=gear reltol=1e-4\n.save v(load)\n"
        if self.parameters is not None:
            # The model's sweep stopped with 'timestep too small' at its first step from 11 to
            # 14 dBm of drive at tt. A looser abstol clears it and leaves P1dB within 1e-6 dB.
            text += ".options abstol=1e-10\n"
        text += self.control_start() + f'echo "" > {name}_levels.txt\n' + "".join(loops) + ".endc\n.end\n"
        return self.write(f"{name}.sp", text)

    def packaged_block(self, drive_node, drains):
        """Path 1 of the macro behind the package, path 2 powered down, the board side of each
        drain wire on `drains` through an ammeter. The die's pins keep the package's names."""
        if self.parameters is None:
            logic = """xlpd1 pd pd1_in vdd_logic 0 terda_logic
xl11 b1 g1_1 vdd_logic 0 terda_logic
xl12 b2 g1_2 vdd_logic 0 terda_logic
xl13 b3 g1_3 vdd_logic 0 terda_logic
xl14 b4 g1_4 vdd_logic 0 terda_logic
xlpd2 hi pd2_in vdd_logic 0 terda_logic
xl21 lo g2_1 vdd_logic 0 terda_logic
xl22 lo g2_2 vdd_logic 0 terda_logic
xl23 lo g2_3 vdd_logic 0 terda_logic
xl24 lo g2_4 vdd_logic 0 terda_logic
"""
            macro = "terda_analog"
        else:
            logic = """rpd1 pd pd1_in 50
r11 b1 g1_1 50
r12 b2 g1_2 50
r13 b3 g1_3 50
r14 b4 g1_4 50
rpd2 hi pd2_in 50
r21 lo g2_1 50
r22 lo g2_2 50
r23 lo g2_3 50
r24 lo g2_4 50
"""
            macro = "terda_analog_model"
        return f"""xsrc1 in1p in1n {drive_node} terda_source
xsrc2 in2p in2n quiet terda_source
xiref1 iref1 terda_iref
xiref2 iref2 terda_iref
{logic}xpkg {PACKAGE_PINS}
+ terda_package
xdut {DIE_PINS}
+ {macro}
vsp outp {drains} dc 0
vsn outn {drains} dc 0
"""

    def held_package(self, name, levels, supply=None, carrier=P1DB_CARRIER):
        """Drive levels on path 1 at code 4 behind the package, the drain wires held at the supply.
        Writes the die's pin voltage and the differential and common drain currents of each level."""
        loops = []
        for level in levels:
            key = f"{name}_{level:+d}".replace("+", "p").replace("-", "m")
            loops.append(f"""reset
alter vdrive sin = [ 0 {drive_amplitude(level):.9g} {carrier:.9g} ]
tran {P1DB_STEP:g} {P1DB_STOP:g}
let vin = v(die_in1p) - v(die_in1n)
let idiff = i(vsn) - i(vsp)
let icommon = -(i(vsp) + i(vsn))
wrdata {key}.txt vin idiff icommon
echo "{key} {level}" >> {name}_levels.txt
""")
        text = self.preamble(
            f"TERDA block run behind the package, drain current at {carrier / 1e6:g} MHz, path 1 at"
            " code 4, drain wires held at the supply"
        )
        text += self.supplies_and_code(supply)
        text += f"vdrive drive 0 sin(0 0.01 {carrier:.9g})\nvpd pd 0 0\n"
        text += self.packaged_block("drive", "vdd")
        text += ".options method=gear reltol=1e-4\n.save v(die_in1p) v(die_in1n) i(vsp) i(vsn)\n"
        text += self.control_start() + f'echo "" > {name}_levels.txt\n' + "".join(loops) + ".endc\n.end\n"
        return self.write(f"{name}.sp", text)

    def knee(self, name, extra_currents, lowest, top, step):
        """DC output characteristic of path 1 at code 4 behind the package, both drain wires swept
        together from `lowest` to `top`, once for each current added to path 1's reference."""
        loops = []
        for index, extra in enumerate(extra_currents):
            loops.append(f"""alterparam iref_extra={extra:.6g}
reset
dc vdrain {lowest:g} {top:g} {step:g}
let drain = (v(die_outp) + v(die_outn)) / 2 - v(die_vss)
let current = -(i(vsp) + i(vsn)) / 2
wrdata {name}_{index}.txt drain current
echo "{name}_{index} {extra:.6g}" >> {name}_levels.txt
""")
        text = self.preamble("TERDA block run behind the package, drain current against drain voltage, path 1 at code 4")
        text += self.supplies_and_code()
        text += ".param iref_extra=0\nvdrive drive 0 0\nvpd pd 0 0\niextra 0 iref1 dc {iref_extra}\n"
        text += "vdrain drains 0 {supply}\n"
        text += self.packaged_block("drive", "drains")
        text += ".options method=gear reltol=1e-4\n"
        text += self.control_start() + f'echo "" > {name}_levels.txt\n' + "".join(loops) + ".endc\n.end\n"
        return self.write(f"{name}.sp", text)

    def ac_common(self, name, frequency):
        """Common-mode input admittance of one path at `frequency`, both pins driven together
        against the path's vss, drains held at the supply."""
        if self.parameters is None:
            dut = "xdut vdd vdd_logic 0 inp inn outp outn iref pd_buf g1 g2 g3 g4 terda_path"
        else:
            dut = "xdut vdd vdd_logic 0 inp inn outp outn iref pd_buf g1 g2 g3 g4 terda_path_model"
        text = self.preamble(f"TERDA block run, common-mode input admittance at {frequency / 1e6:g} MHz, path at code 4")
        text += self.supplies_and_code()
        text += f"""vcp inp 0 dc 0 ac 1
vcn inn 0 dc 0 ac 1
vpd pd 0 0
xiref iref terda_iref
xlpd pd pd_buf vdd_logic 0 terda_logic
xl1 b1 g1 vdd_logic 0 terda_logic
xl2 b2 g2 vdd_logic 0 terda_logic
xl3 b3 g3 vdd_logic 0 terda_logic
xl4 b4 g4 vdd_logic 0 terda_logic
{dut}
vsp outp vdd dc 0
vsn outn vdd dc 0
.options method=gear reltol=1e-4
"""
        text += self.control_start()
        text += f"""ac lin 1 {frequency:.9g} {frequency:.9g}
let y = -(i(vcp) + i(vcn))
let yre = real(y)
let yim = imag(y)
echo "y_re $&yre" > {name}.txt
echo "y_im $&yim" >> {name}.txt
.endc
.end
"""
        return self.write(f"{name}.sp", text)

    def two_tone(self, name, tones, amplitude, settle, record):
        """Two tones of equal open-circuit amplitude on path 1 at code 4 through the fixture,
        as the oip3 bench drives them, with `settle` before one coherent record."""
        lower, upper = tones
        text = self.preamble(
            f"TERDA two tones at {lower / 1e6:g} and {upper / 1e6:g} MHz, path 1 at maximum gain, path 2 powered down"
        )
        text += self.supplies_and_code()
        text += f"vtone1 drive1 mid sin(0 {amplitude:.9g} {lower:.9g})\n"
        text += f"vtone2 mid 0 sin(0 {amplitude:.9g} {upper:.9g})\nvpd1 pd1 0 0\n"
        text += self.fixture("drive1", static=self.parameters is not None)
        text += ".options method=gear reltol=1e-4\n.save v(load)\n"
        if self.parameters is not None:
            text += ".options abstol=1e-10\n"
        text += self.control_start()
        # The first saved point lies a little after tstart, so saving starts 1 ns early.
        text += f"""tran {P1DB_STEP:g} {settle + record:.9g} {settle - 1e-9:.9g}
wrdata {name}.txt v(load)
.endc
.end
"""
        return self.write(f"{name}.sp", text)

    def folder(self, name):
        """The same writer in a folder of its own under the run folder."""
        path = self.run_dir / name
        path.mkdir(parents=True, exist_ok=True)
        return DeckWriter(path, self.header, self.netlist, self.parameters)

    def wakeup(self, name, carrier, amplitude, release, stop, step):
        """pd released at `release` with a small carrier; writes the differential output current."""
        text = self.preamble("TERDA wake-up block run, path at code 4, outputs held at the supply")
        text += self.supplies_and_code()
        text += f"vdrive drive 0 sin(0 {amplitude:g} {carrier:g})\n"
        text += f"vpd pd 0 pwl(0 {{vdd_logic}} {release:g} {{vdd_logic}} {release + 1e-9:g} 0)\n"
        text += self.block("drive")
        text += ".options method=gear reltol=1e-4\n.save i(vsp) i(vsn) v(pd_buf)\n"
        text += self.control_start()
        text += f"""tran {step:g} {stop:g}
let idiff = i(vsn) - i(vsp)
wrdata {name}.txt idiff v(pd_buf)
.endc
.end
"""
        return self.write(f"{name}.sp", text)

    def multitone(self, name, frequencies, amplitudes, phases, stop, step):
        """Model only: a chain of sine sources as the open-circuit drive of path 1."""
        chain = []
        for index, (frequency, amplitude, phase) in enumerate(zip(frequencies, amplitudes, phases)):
            top = "drive1" if index == len(frequencies) - 1 else f"tone{index + 1}"
            bottom = "0" if index == 0 else f"tone{index}"
            # SIN takes its phase in degrees
            chain.append(
                f"vtone{index} {top} {bottom} sin(0 {amplitude:.9g} {frequency:.12g} 0 0 {phase * 180 / 3.141592653589793:.9g})"
            )
        text = self.preamble("TERDA model, multitone at 900 MHz, path 1 at code 4")
        text += self.supplies_and_code()
        text += "\n".join(chain) + "\nvpd1 pd1 0 0\n" + self.fixture("drive1", static=True)
        # Behind the exposed pad's down bonds the linear run stopped with 'timestep too small' at
        # the package's vss node at tt, as the model's sweep did before its abstol.
        text += ".options method=gear reltol=1e-4\n.options abstol=1e-10\n.save v(load)\n"
        text += self.control_start()
        text += f"""tran {step:g} {stop:g}
wrdata {name}.txt v(load)
.endc
.end
"""
        return self.write(f"{name}.sp", text)
