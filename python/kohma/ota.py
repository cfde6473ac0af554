"""The OTA as built: its measured figures and the decks that measure capacitance and slew rate."""

import functools
import shutil
import subprocess
import tempfile
from pathlib import Path

from kohma import results
from kohma.plan import CORNERS, VCM, DesignError, check_corner
from kohma.spice import MOS_LIBRARIES, kit_environment, parse_results


# the OTA as built after review finding C1 (23 devices); its bench load is 0.71 pF a side
OTA_BENCH_LOAD_FF = 710.0
OTA_TAIL_UA = 100.0

# summing-node wiring, the same in the model and in the settling deck
SUMMING_WIRING_FF = 40.0

# AVDD current, capacitance a side and closed-loop slew rate of the schematic OTA
# (python3 -m kohma.design --ota-figures), and its gain, GBW and phase margin from
# the ota bench of signoff on the schematic and on the extracted cell
# (python3 -m kohma.ota_rows)
FIGURES_FILE = "ota_figures.csv"
FIGURES_COLUMNS = ("corner", "current_ua", "input_ff", "output_ff", "slew_v_per_us")
SCHEMATIC_FILE = "ota_schematic.csv"
EXTRACTED_FILE = "ota_extracted.csv"
BENCH_COLUMNS = ("corner", "dc_gain_db", "gbw_mhz", "phase_margin_deg")

# the slew rate is taken where the OTA is slowest
SLEW_CORNER = "ss_hot"


def read_figures(folder=None):
    return results.by_key(results.read(FIGURES_FILE, FIGURES_COLUMNS, FIGURES_COLUMNS[1:], folder),
                          "corner", CORNERS)


def read_bench(name, folder=None):
    return results.by_key(results.read(name, BENCH_COLUMNS, BENCH_COLUMNS[1:], folder), "corner", CORNERS)


def as_built(folder=None):
    """Gain, GBW and AVDD current of the schematic OTA by corner, with the extracted gain and GBW."""
    figures, schematic, extracted = read_figures(folder), read_bench(SCHEMATIC_FILE, folder), \
        read_bench(EXTRACTED_FILE, folder)
    return {corner: {"gain_db": schematic[corner]["dc_gain_db"], "gbw_hz": schematic[corner]["gbw_mhz"] * 1e6,
                     "phase_margin_deg": schematic[corner]["phase_margin_deg"],
                     "extracted_gain_db": extracted[corner]["dc_gain_db"],
                     "extracted_gbw_hz": extracted[corner]["gbw_mhz"] * 1e6,
                     "extracted_phase_margin_deg": extracted[corner]["phase_margin_deg"],
                     "current_ua": figures[corner]["current_ua"]} for corner in CORNERS}


# Each output can take half the tail current, which predicts 141 V/us in the
# bench load. In closed loop the OTA averages the measured slew rate over 10 to
# 90 % of a 2 V step at ss_hot, so we derate by that ratio.
def slew_derating(slew_v_per_us):
    return slew_v_per_us / (OTA_TAIL_UA * 1e-6 / (OTA_BENCH_LOAD_FF * 1e-15) / 1e6)


@functools.lru_cache(maxsize=None)
def recorded():
    return as_built(), read_figures()


# the figures are read on first use, so that the measurement runs without the files
def __getattr__(name):
    built, figures = recorded()
    if name == "OTA_AS_BUILT":
        return built
    if name in ("OTA_INPUT_FF", "OTA_OUTPUT_FF"):
        column = "input_ff" if name == "OTA_INPUT_FF" else "output_ff"
        return {corner: figures[corner][column] for corner in CORNERS}
    if name == "OTA_SLEW_V_PER_US":
        return figures[SLEW_CORNER]["slew_v_per_us"]
    if name == "SLEW_DERATING":
        return slew_derating(figures[SLEW_CORNER]["slew_v_per_us"])
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def write_figures(figures, generator, folder=None):
    """results/ota_figures.csv at the resolution of the printed table."""
    rows = [[corner] + [round(f[column], 1) for column in FIGURES_COLUMNS[1:]] for corner, f in figures.items()]
    return results.write(FIGURES_FILE, generator, FIGURES_COLUMNS, rows, folder)


# open loop at 10 MHz, 1 G resistors close the operating point, and each AC run
# drives one port pair through 1 F while the other is held at VCM through 1 F
OTA_CAPACITANCE_DECK = """* OTA input and output capacitance, {corner}
.lib cornerMOShv.lib {library}
.temp {temp:g}
.include {ota}
xota avdd 0 inp inn outp outn vcm ib ota
vdd avdd 0 3.3
vcm vcm 0 {vcm}
ib 0 ib 10u
rfp outn inp 1g
rfn outp inn 1g
vdp dp vcm dc 0 ac 0.5
cdp dp inp 1
vdn dn vcm dc 0 ac -0.5
cdn dn inn 1
vtp tp vcm dc 0 ac 0
ctp tp outp 1
vtn tn vcm dc 0 ac 0
ctn tn outn 1
.control
set num_threads=1
op
let current = -i(vdd)
echo RESULT_I $&current
ac lin 1 10meg 10meg
let cin = imag(-i(vdp)) / (2 * pi * 10e6 * 0.5)
echo RESULT_CIN $&cin
alter vdp acmag = 0
alter vdn acmag = 0
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
ac lin 1 10meg 10meg
let cout = imag(-i(vtp)) / (2 * pi * 10e6 * 0.5)
echo RESULT_COUT $&cout
.endc
.end
"""


# the OTA bench's integrator: 0.5 pF sampling, 0.25 pF feedback, 0.5 pF next
# stage and the wiring of the settling deck, stepped by 2 V at the output
OTA_SLEW_DECK = """* OTA slew rate in closed loop, {corner}
.lib cornerMOShv.lib {library}
.temp {temp:g}
.include {ota}
xota avdd 0 sp sn op on vcm ib ota
vdd avdd 0 3.3
vcm vcm 0 {vcm}
ib 0 ib 10u
vip ip vcm pwl(0 0 10n 0 10.1n -0.5)
vin in vcm pwl(0 0 10n 0 10.1n 0.5)
csp ip sn 0.5p
csn in sp 0.5p
cwp sn vcm {wiring:g}f
cwn sp vcm {wiring:g}f
cfp sn op 0.25p
cfn sp on 0.25p
clp op vcm 0.5p
cln on vcm 0.5p
rsp sn vcm 1g
rsn sp vcm 1g
.control
set num_threads=1
tran 0.01n 80n 0 0.01n
let vo = v(op) - v(on)
meas tran low when vo=0.2 rise=1
meas tran high when vo=1.8 rise=1
let slew = 1.6 / (high - low)
echo RESULT_SLEW $&slew
.endc
.end
"""


def ota_decks(corner, ota_netlist):
    """The capacitance and slew decks of one corner, each with the result keys it prints."""
    temp = check_corner(corner)["temp_c"]
    fields = {"corner": corner, "library": MOS_LIBRARIES[corner], "temp": temp, "ota": ota_netlist,
              "vcm": VCM, "wiring": SUMMING_WIRING_FF}
    return ((OTA_CAPACITANCE_DECK.format(**fields), ("RESULT_I", "RESULT_CIN", "RESULT_COUT")),
            (OTA_SLEW_DECK.format(**fields), ("RESULT_SLEW",)))


def measure_ota(ota_netlist="build/xschem/ota.spice"):
    """AVDD current, input and output capacitance a side and closed-loop slew rate (10 to 90 %) by corner."""
    netlist = Path(ota_netlist).resolve()
    if not netlist.exists():
        raise DesignError(f"{netlist} is missing; make build/xschem/ota.spice first")
    kit, env = kit_environment()
    results = {}
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, Path(work) / ".spiceinit")
        for corner in CORNERS:
            figures = []
            for text, keys in ota_decks(corner, netlist):
                (Path(work) / "ota.spice").write_text(text)
                run = subprocess.run(["ngspice", "-b", "ota.spice"], cwd=work, env=env,
                                     capture_output=True, text=True, timeout=300)
                if run.returncode != 0:
                    raise DesignError(f"ngspice failed on the {corner} OTA deck:\n{run.stdout[-2000:]}")
                figures += parse_results(run.stdout, keys)
            current, input_c, output_c, slew = figures
            results[corner] = {"current_ua": current * 1e6, "input_ff": input_c * 1e15,
                               "output_ff": output_c * 1e15, "slew_v_per_us": slew / 1e6}
    return results
